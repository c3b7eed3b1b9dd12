# Alcyra audio DAC back end

Alcyra turns the single-bit stream of a fifth-order sigma-delta modulator into a differential audio
output on SKY130. A charge-domain switched-capacitor 1-bit DAC, sampled on the bottom plate with
non-overlapping clocks, delivers one charge packet per bit, and a switched-capacitor third-order
Bessel low-pass at 50 kHz (a lossy integrator and a Fleischer-Laker biquad, three two-stage Miller
OTAs with SC CMFB) filters the packets. Because the DAC never drives a continuous-time pulse, clock
jitter only moves the small, already filtered output steps. The modulator is synthesisable
SystemVerilog and runs from the same 5.12 MHz clock.

![Core layout](img/ota1.png)

## Ports

| Port | Direction | Level | Purpose |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog blocks, clock generator and bias |
| CLK | input | CMOS, 5.12 MHz, 50% duty | master clock, also the modulator's clock |
| BIT | input | CMOS | modulator output, changes within 2 ns after CLK rises |
| VREFP, VREFN | input | 1.4 V, 0.2 V | DAC references |
| VCM | input | 0.8 V | output common mode |
| VCMI | input | 0.5 V | OTA input common mode |
| IBIAS | input | 10 uA into the pin | bias mirror input |
| OUTP, OUTN | output | 0.8 V common mode, 1.6 Vpp differential full scale | 2 pF load per side |

The modulator (rtl/alcyra_modulator.sv) takes clk, an active-low asynchronous rst_n and a 24-bit
two's complement pcm sample every clock, and gives bit and a one-clock overload pulse when its
stability reset fires. PCM full scale maps to a bit density of +-0.6 and to +-0.8 V differential
at the pins.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 5.12 MHz, OSR 128 for a 20 kHz band |
| Load | 2 pF per side |

The references, VCM, VCMI and the high levels of CLK and BIT must never exceed VDD, because the
PMOS reference switches would forward-bias their diffusions into an unpowered well. Ramp them with
VDD or after it.

## Results

The figures come from `.ci/run` on a clean clone of commit 3011fe3 with an empty HOME (exit 0 after
5445 s on 8 cores; signoff run of signoff/alcyra.toml, SIGNOFF OPEN with every failure listed in
signoff/pending, and of signoff/alcyra_core.toml, SIGNOFF PASS). Rows judged on transistors
simulate the DAC switches, the unit array, the first integrator, OTA1 and the bias mirror extracted
from their layout (OTA1 with its parallel fingers merged into one instance each), and the clock
generator, biquad, OTA2 and OTA3 from their schematics. The model rows take their parameters from
block runs on that netlist at the same corner. OTA1 and OTA2 have folded first stages chopped at
fs/2. Open rows and their reasons are listed in signoff/pending.

| Row | Limit | tt / ss_cold / ss_hot / ff_hot | Source | State |
|---|---|---|---|---|
| sndr (model.sndr_db) | at least 80 dB | 74.8 / 77.8 / 67.9 / 73.6 dB | model, parameters from the extracted core | missed, follows the noise row |
| jitter (model.jitter_loss_db) | at most 1 dB | 0.0001 / 0.62 / 0.65 / 0.006 dB | model | met |
| group_delay (model.gd_flat_pct) | at most 5% | 0.43 / 0.64 / 1.08 / 0.39 % | model | met |
| model_match (match.error_pct) | at most 1% | 0.04 / 0.58 / 0.47 / 0.05 % | model against transistors | met |
| noise (noise.inband_uv) | at most 20 uV | 43.5 / 26.1 / 37.1 / 57.5 uV | .noise estimate, extracted capacitors | missed |
| settle1 | at most 80 ns | 112.5 / 280.8 / 144.4 / 109.8 ns | transistors, OTA1 extracted | missed |
| settle2 | at most 80 ns | 87.3 / 101.2 / 120.8 / 92.6 ns | transistors | missed |
| settle3 | at most 80 ns | 84.5 / 166.9 / 132.1 / 86.3 ns | transistors | missed |
| pm_diff1, pm_cm1 | at least 60 deg | 70.9 / 73.4 / 65.1 / 69.9 and 76.7 / 78.4 / 73.8 / 76.7 deg | transistors, OTA1 and bias extracted | met |
| pm_diff2, pm_cm2 | at least 60 deg | 69.2 / 70.8 / 68.6 / 67.0 and 67.6 / 71.2 / 62.7 / 64.9 deg | transistors | met |
| pm_diff3, pm_cm3 | at least 60 deg | 90.6 / 97.1 / 89.5 / 84.8 and 76.6 / 82.7 / 77.6 / 70.4 deg | transistors | met |
| core_pm_diff1 (signoff/alcyra_core.toml) | at least 60 deg | 65.1 deg at worst (ss_hot) | transistors, OTA1 and bias extracted | met, SIGNOFF PASS |
| power (power.supply_uw) | at most 550 uW | 549.25 uW at tt | transistors, core extracted | met |
| function_tt, function (tone.sndr_db) | at least 80 dB | 76.3 / 59.5 / 60.7 / 68.9 dB | transistors, core extracted | missed at every corner for a -6 dBFS, 5 kHz tone whose HD2 to HD4 fall in band (doc/notes/chan-09); the former 20 kHz tone gave 82.1 / 80.1 / 72.4 / 79.8 dB, but its harmonics lie above the band |
| startup (startup.settle_us) | at most 20 us | no figure at any corner | transistors, core extracted | missed (OTA1's per-cycle common mode alternates by about 28 mV) |
| full_scale (fullscale.vout_v) | 0.78 to 0.82 V | 0.800 / 0.809 / 0.795 / 0.802 V | transistors, core extracted | met |
| deadtime, chop_window (clocks) | at least 5 ns, at least 0.2 ns | 6.96 / 9.83 / 10.25 / 5.62 ns and 0.65 / 1.00 / 0.88 / 0.49 ns | transistors | met |
| distortion (tone.hd_max_dbc) | at most -88 dBc | -77.4 (HD3) / -61.2 (HD2) / -62.5 (HD2) / -69.1 (HD3) dBc | transistors, core extracted | missed: the channel fails -88 dBc at every corner (doc/notes/chan-09) |
| offset (offset.vos_mv, reported) | none | 3 sigma bounds -5.4 to 4.3 mV | transistors, 20 mismatch samples at tt | reported |
| logic_bench, logic_reset (rtl) | 0 failures, 0 unknown outputs | 0 and 0 | RTL in Icarus | met |
| flow_drc, flow_setup, flow_hold (flow) | 0, at least 0 ns, at least 0 ns | 0 violations, 126.5 ns, 0.22 ns | modulator routed on sky130hd | met |

## Curves

The curves are drawn by scripts/datasheet_plots.py from the runs named under each.

![SNDR against level](img/model_sndr_level.png)

SNDR against the level of a 1.02 kHz tone on the model, from model/params_tt.txt (the model
bench's parameters at tt on the extracted core), with the noise estimate included.

![Magnitude and group delay](img/model_response.png)

Magnitude and group delay of the model at tt, from its response to one packet. The -3 dB point is at
50.8 kHz and the magnitude at 20 kHz is -0.44 dB.

![Output spectrum](img/tone_spectrum.png)

Spectrum of the per-cycle mean of the pins in the transistor tone bench at tt (the two halves of
512 cycles joined, Hann window, quantization noise not removed), from the tone run at tt of the
CI run named above. The -6 dBFS tone sits at
5 kHz, in the first bin. Above the band the spectrum holds the filtered quantization noise of the
modulator.

![Settling](img/settle1_step.png)

OTA1's output through its largest integrating step at tt (settle1 bench, stretched phase), from
the CI run named above. The dotted line marks the end of the real 97 ns phase.

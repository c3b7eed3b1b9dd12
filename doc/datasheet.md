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

RESULTS_TABLE

## Curves

The curves are drawn by scripts/datasheet_plots.py from the runs named under each.

![SNDR against level](img/model_sndr_level.png)

SNDR against the level of a 1.02 kHz tone on the model, from model/params_tt.txt (the model
bench's parameters at tt on the extracted core), with the noise estimate included.

![Magnitude and group delay](img/model_response.png)

Magnitude and group delay of the model at tt, from its response to one packet.

![Output spectrum](img/tone_spectrum.png)

Spectrum of the per-cycle mean of the pins in the transistor tone bench at tt (512 cycles, Hann
window), from the CI run named above. The -6 dBFS tone sits at 20 kHz. Above the band the spectrum
holds the filtered quantization noise of the modulator.

![Settling](img/settle1_step.png)

OTA1's output through its largest integrating step at tt (settle1 bench, stretched phase), from
the CI run named above. The dotted line marks the end of the real 97 ns phase.

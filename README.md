# Alcyra

Alcyra is the analog back end of a single-channel audio sigma-delta DAC on SKY130. A fifth-order,
single-bit modulator in SystemVerilog turns 24-bit PCM into a 5.12 MHz bitstream. A charge-domain
switched-capacitor 1-bit DAC, sampled on the bottom plate with non-overlapping clocks and 5 ns of
dead time, turns every bit into a charge packet. A switched-capacitor third-order Bessel low-pass
at 50 kHz (a lossy integrator and a Fleischer-Laker biquad, three two-stage Miller OTAs with SC
CMFB) turns the packets into a differential output of 1.6 Vpp full scale. The channel carries
20 kHz and aims at 80 dB SNDR at -6 dBFS under 0.55 mW.

```
 PCM[23:0] --> modulator --BIT--> DAC ==charge==> integrator ==> biquad ==> OUTP/OUTN
 (rtl/)        5th order,        Cd array        OTA1, pole      OTA2+OTA3    2 pF per side
               CLK rising edge   VREFP/VREFN     66.1 kHz        72.4 kHz, Q 0.69
 CLK --------> clock generator --> p1, p1d, p2, p2d and complements to every switch
 IBIAS ------> bias mirror ------> 4 uA to each OTA
```

## Results

The channel is built in first-cut transistors and runs as a whole at every corner, but it does
not yet meet its main row. The stages slew and ring after each charge packet, so they settle in
200 to 280 ns instead of 80 ns, and the tone comes out heavily distorted. Every figure below comes
from `signoff sim signoff/alcyra.toml BENCH --corner CORNER` on the schematics (no layout exists
yet), run on the commit that carries this table. `signoff/pending` lists every row that is not
met and why.

| Row | Limit | Figure | Corner | State |
|---|---|---|---|---|
| function_tt (tone.sndr_db) | at least 80 dB | 73.8 dB | tt | missed |
| distortion (tone.hd_max_dbc) | at most -88 dBc | -41.3 dBc | tt | missed |
| power (power.supply_uw) | at most 550 uW | 513 uW | tt | met |
| deadtime (clocks.deadtime_ns) | at least 2.5 ns | 5.2 / 4.2 / 7.3 ns | tt / ff_hot / ss_cold | met |
| pm_diff1, pm_cm1 (loop1) | at least 60 deg | 69.1 / 69.0 deg | tt | met |
| pm_cm2, pm_cm3 (loop2, loop3) | at least 60 deg | 57.1 / 58.9 deg | ff_hot | missed |
| settle1 to settle3 | at most 80 ns | 276 / 261 / 228 ns | tt | missed |
| full_scale (fullscale.vout_v) | 0.78 to 0.82 V | 0.73 V | tt | missed |
| noise (noise.inband_uv) | at most 20 uV | 28.3 uV | tt | missed |
| startup (startup.settle_us) | at most 20 us | 7.4 / 14.8 us | tt / ss_hot | met there, missed at ss_cold and ff_hot |

Under `.ci/run` on a clean clone (1415 s of wall time on 8 cores, ending SIGNOFF OPEN with every
failure listed in `signoff/pending`) the same tone gave 73.8, 71.2, 81.1 and 79.8 dB at tt,
ss_cold, ss_hot and ff_hot.

The tone is at 20 kHz, bin 2 of a 512-cycle record, so its harmonics fall above the band and the
SNDR counts in-band noise only. The third harmonic at -41 dBc and the tone's 1.1 dB loss of level
come from the stages' incomplete settling. The real-number model, the logic benches, the flow and
the layout are not built yet.

## Ports

| Port | Direction | Level | Purpose |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | every analog block, the clock generator and the bias |
| CLK | input | CMOS, 5.12 MHz, 50% duty | master clock, also the modulator's clock |
| BIT | input | CMOS | modulator output, changes within 2 ns after CLK rises |
| VREFP, VREFN | input | 1.4 V, 0.2 V | DAC references |
| VCM | input | 0.8 V | output common mode |
| VCMI | input | 0.5 V | OTA input common mode |
| IBIAS | input | 10 uA into the pin | bias mirror input |
| OUTP, OUTN | output | 0.8 V common mode | differential output, 2 pF load per side |

PCM full scale (+-2^23) maps to a bit density of +-0.6, which the DAC turns into +-0.8 V
differential. A bit of 1 delivers a positive charge packet.

Power-up order: the references, VCM, VCMI and the high levels of CLK and BIT must never exceed
VDD, because the PMOS reference switches would forward-bias their diffusions into an unpowered
well. Ramp them with VDD or after it.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: clkgen, bias, dac, dac_array, integrator, biquad, ota1, ota2, ota3 |
| spice/ | hand-written assemblies: frontend, filter and the channel top alcyra |
| rtl/ | modulator and its generated coefficient package |
| benches/ | ngspice benches and the modulator's co-simulation wrapper |
| scripts/ | NTF synthesis and the benches' post scripts |
| meas/ | measurement code used by the post scripts |
| signoff/ | sign-off configuration, locked limits and the list of open items |
| doc/ | design review and design notes |
| tests/ | pytest tests, own test inputs and planted faults |

## Running

You need the `signoff` command installed on the machine, with ngspice (with XSPICE and d_cosim),
xschem, Icarus Verilog, Yosys and the sky130A PDK under `$PDK_ROOT`. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Run the channel at the typical corner and print its table:

    make channel

Run every test (what `.ci/run` calls): netlists and RTL images are built from source, pytest runs
the measurement and logic tests, and `signoff run` judges every configuration in `signoff/`.

    make test

## Open items

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints.

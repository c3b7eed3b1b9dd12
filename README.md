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

The whole channel runs in first-cut transistors and meets its main row at every corner with the
core drawn and extracted. The DAC switches, the unit array, the first integrator and OTA1 are
simulated from their extracted netlists in every channel bench, and clkgen, bias, biquad, OTA2
and OTA3 from their schematics. The settling rows still miss 80 ns, the noise estimate has no
figure on the drawn core, and start-up misses. Unless a row says otherwise, every figure below
comes from `.ci/run` on a clean clone of commit 4fb0206 with an empty HOME (SIGNOFF OPEN for
signoff/alcyra.toml, every failure listed in `signoff/pending`). That run took 3422 s of
wall time on 8 cores (exit 0, 250 pytest tests, both planted faults caught), over the 45 minutes that CI aims at, because the extracted core splits OTA1
and the arrays into about 700 more devices and signoff starts the tone runs only after the offset
samples and the settle benches. `signoff/pending` lists every row that is not met and why.

| Row | Limit | Figure (extracted core) | Corner | State |
|---|---|---|---|---|
| function_tt, function (tone.sndr_db) | at least 80 dB | 98.5 / 93.4 / 98.7 / 95.9 dB | tt / ss_cold / ss_hot / ff_hot | met |
| distortion (tone.hd_max_dbc) | at most -88 dBc | -46.2 / -45.6 / -46.2 / -46.1 dBc | tt / ss_cold / ss_hot / ff_hot | missed, see below |
| power (power.supply_uw) | at most 550 uW | 549.0 uW | tt | met, 1 uW to spare |
| deadtime (clocks.deadtime_ns) | at least 5 ns | 6.95 / 9.82 / 10.24 / 5.61 ns | tt / ss_cold / ss_hot / ff_hot | met |
| pm_diff1, pm_cm1 (loop1, OTA1 extracted) | at least 60 deg | 79.2 / 86.5 / 77.8 / 71.7 and 75.5 / 80.2 / 76.1 / 71.0 deg | tt / ss_cold / ss_hot / ff_hot | met |
| pm_diff2, pm_cm2 (loop2) | at least 60 deg | 91.4 and 77.3 deg at worst | ff_hot | met at every corner |
| pm_diff3, pm_cm3 (loop3) | at least 60 deg | 85.0 and 70.9 deg at worst | ff_hot | met at every corner |
| core_pm_diff1 (signoff/alcyra_core.toml) | at least 60 deg | 79.2 / 86.5 / 77.8 / 71.7 deg | tt / ss_cold / ss_hot / ff_hot | met, held open because the bias cell is not drawn |
| settle1 | at most 80 ns | 92.5 / 193.3 / 117.6 / 113.1 ns | tt / ss_cold / ss_hot / ff_hot | missed |
| settle2 | at most 80 ns | 100.6 / 122.7 / 112.6 / 72.0 ns | tt / ss_cold / ss_hot / ff_hot | missed |
| settle3 | at most 80 ns | 82.9 / 166.8 / 133.7 / 66.8 ns | tt / ss_cold / ss_hot / ff_hot | missed |
| full_scale (fullscale.vout_v) | 0.78 to 0.82 V | 0.793 to 0.808 V | every corner | met |
| noise (noise.inband_uv) | at most 20 uV | no figure | every corner | OTA1's settling run grows in the bench (doc/notes/layout-04) |
| startup (startup.settle_us) | at most 20 us | no figure | every corner | see below |
| offset (offset.vos_mv, reported) | none | -3.0 to 8.3 mV as signoff's 3sigma bounds, samples from -0.8 to 5.6 mV | tt, 20 mismatch samples | reported |

The noise row's best figures stay those of the schematics before the core was drawn (39.1 / 41.4 /
41.9 uV at tt / ss_hot / ff_hot). The start-up runs aborted with "timestep too small" under the KLU
solver that commit 4fb0206 gave the start-up deck, so the deck uses the default solver again;
with it, `signoff sim signoff/alcyra.toml startup --corner tt` on the extracted core gives 5.66 us
(met). Start-up was met at ss_hot (14.5 us) on the schematics, and at ss_cold
and ff_hot an OTA output common mode stays more than 10 mV from VCM. The offset bench also prints
each OTA's output common mode under mismatch: sigmas of 9.2, 8.2 and 7.1 mV for OTA1 to OTA3 at
tt, with values from -23 to +17 mV. The combinations that CI does not run are recorded in
doc/crossings.md.

The tone is at 20 kHz, bin 2 of a 512-cycle record after 128 cycles of settling. Its SNDR counts the
in-band noise from the one free bin of the band (bin 1), scaled to the band. The harmonics of the
tone fall above 20 kHz, where the filter already attenuates them, and the distortion row judges
them there. In a 512-cycle record those bins also hold the filtered quantization noise of the
modulator, which rises steeply above the band, so the -46 dBc of the fifth harmonic (100 kHz,
bin 10) is that noise and not distortion of the channel. The row stays open until the model can
judge it on a longer record. The real-number model and the flow are not built yet.

## Drawn core

The DAC switches, the unit array, the first integrator and OTA1 are drawn by one short Magic Tcl
script each in layout/ (`make layout` writes build/layout/CELL.gds). The unit array places the Cd
and Cdamp units of both sides on a 9 x 8 grid in common centroid, point-mirrored with P and N
exchanged, inside a ring of dummy units, and every unit drops identical tabs onto its group's
track. OTA1's input pair is common-centroid over four rows of fingers in one n-well, its loads are
interdigitated with dummies, and the output stages, Miller capacitors and CMFB capacitors are
mirrored about the centre line. signoff/alcyra_core.toml checks the four cells (DRC in KLayout
and Magic, LVS, capacitance-only extraction), judges the locked row core_pm_diff1 on the extracted
OTA1 with the loop1 bench, and catches a planted layout fault (one Cd unit of side P drawn on the
Cdamp side of the map, which LVS refuses). The same four cells carry their layout keys in
signoff/alcyra.toml, so every channel bench simulates them extracted, without the wire-load
estimates their schematics carried before.

| Cell | Area (signoff) | Picture |
|---|---|---|
| dac | 953 um2 | doc/img/dac.png |
| dac_array | 22,494 um2 | doc/img/dac_array.png |
| integrator | 40,142 um2 | doc/img/integrator.png |
| ota1 | 21,145 um2 | doc/img/ota1.png |

The areas come from `signoff run signoff/alcyra_core.toml`, which prints them as CELL.area_um2.
`make layout-png` redraws the pictures from the GDS with scripts/layout_png.py. Magic's extraction
counts about 20 fF of plate overlap inside every stacked MIM unit on top of the MIM device itself,
so the extracted Cint1 and unit capacitors are about 4.5% larger than drawn
(doc/notes/layout-02-stacked-mim.md). The ratios that set the gain and the pole move together.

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
| layout/ | Magic Tcl scripts of the drawn core: dac, dac_array, integrator, ota1 |
| rtl/ | modulator and its generated coefficient package |
| benches/ | ngspice benches, the modulator's co-simulation wrapper and its logic testbenches |
| scripts/ | NTF synthesis, the benches' post scripts and the logic bench runner |
| meas/ | measurement code used by the post scripts |
| signoff/ | sign-off configuration, locked limits and the list of open items |
| doc/ | design review, budget, corner crossings, design notes and layout pictures (doc/img) |
| tests/ | pytest tests, own test inputs and planted faults |

## Running

You need the `signoff` command installed on the machine, with ngspice (with XSPICE and d_cosim),
xschem, Icarus Verilog, Yosys and the sky130A PDK under `$PDK_ROOT`. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Run the channel at the typical corner and print its table (about 20 minutes for the co-simulated
tone). The table is printed even when a row misses, and the command keeps the exit status of
`signoff`:

    make channel

Run the tone, settling and loop benches once at the combinations that CI does not run (ff at
1.98 V and -40 C, tt at 1.62 V and 1.98 V, sf and fs at 1.8 V and 27 C) and rewrite
doc/crossings.md (not part of CI; the tone alone takes about 35 minutes of one core per run):

    make crossings

Run every test (what `.ci/run` calls): netlists and RTL images are built from source, pytest runs
the measurement and logic tests, and `signoff run` judges every configuration in `signoff/`.

    make test

## Open items

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints.

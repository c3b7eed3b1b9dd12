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

Run the channel's real-number model at the typical corner and print its figures (about half a
minute, from the parameters that the model bench took from the extracted core at tt, in
model/params_tt.txt):

    make model

It prints the SNDR of a -6 dBFS, 1.02 kHz tone over 65,536 cycles with the noise estimate
included, the SNDR lost to 1 ns rms clock jitter, the spread of the group delay from DC to 20 kHz,
and the white and flicker parts of the in-band noise. The transistor tone, whose corners took 44 to 49
minutes each in the CI run named below (doc/notes/chan-07, chan-09), is `make channel` below.

OTA1 and OTA2 now have folded, chopped first stages (doc/notes/ota-07, ota-08, ota-10): the PMOS
pair folds into the NMOS cascode sources under long PMOS top sources, both output gates hang from xn
and xp on refreshed switched-capacitor level shifts, one chopper swaps the pair's gates and one
sits between the fold nodes and the cascode sources, and a divider in the clock generator flips
CH in the dead time after p2d falls. Every OTA's refresh capacitors join its output stage in its
own holding phase (ports PH and PI). OTA2's fixed loads are triode devices, which make about a third
of the noise of saturated loads. OTA1 is drawn again (doc/notes/layout-06) with 5.2 pF Miller
capacitors, which the drawn cell needs for 60 degrees at ss_hot, and its slow CMFB path is limited
so that it no longer latches at start-up (doc/notes/startup-01). OTA3 keeps its former stage, with
its bias branches and class-AB replica trimmed for the power row. The output gates are four times
wider than in the first cut, and the tone bench plays a 5 kHz tone whose HD2 to HD4 fall in band
(doc/notes/chan-09). The figures of this design come from `.ci/run` on a clean clone of commit
3011fe3 with an empty HOME: exit 0 after 5445 s on 8 cores, SIGNOFF OPEN for signoff/alcyra.toml
with every failure listed in `signoff/pending`, SIGNOFF PASS for signoff/alcyra_core.toml, 361
pytest tests, all four planted faults caught. The DAC switches, the unit array, the first
integrator, OTA1 and the bias mirror are simulated extracted (OTA1 with its parallel fingers merged
into one instance each, doc/notes/chan-07), and clkgen, biquad, OTA2 and OTA3 from their
schematics.

| Row | Limit | tt / ss_cold / ss_hot / ff_hot | Source | State |
|---|---|---|---|---|
| sndr (model) | at least 80 dB | 74.8 / 77.8 / 67.9 / 73.6 dB | model, parameters from the extracted core | missed, follows the noise row |
| jitter (model) | at most 1 dB | 0.0001 / 0.62 / 0.65 / 0.006 dB | model | met |
| group_delay (model) | at most 5% | 0.43 / 0.64 / 1.08 / 0.39 % | model | met |
| model_match | at most 1% | 0.04 / 0.58 / 0.47 / 0.05 % | model against transistors | met |
| noise (noise.inband_uv) | at most 20 uV | 43.5 / 26.1 / 37.1 / 57.5 uV | .noise estimate, extracted capacitors | missed, doc/budget.md |
| settle1 | at most 80 ns | 112.5 / 280.8 / 144.4 / 109.8 ns | transistors, OTA1 extracted | missed |
| settle2 | at most 80 ns | 87.3 / 101.2 / 120.8 / 92.6 ns | transistors | missed |
| settle3 | at most 80 ns | 84.5 / 166.9 / 132.1 / 86.3 ns | transistors | missed |
| pm_diff1, pm_cm1 (OTA1 extracted) | at least 60 deg | 70.9 / 73.4 / 65.1 / 69.9 and 76.7 / 78.4 / 73.8 / 76.7 deg | transistors, OTA1 and bias extracted | met |
| pm_diff2, pm_cm2 | at least 60 deg | 69.2 / 70.8 / 68.6 / 67.0 and 67.6 / 71.2 / 62.7 / 64.9 deg | transistors | met |
| pm_diff3, pm_cm3 | at least 60 deg | 90.6 / 97.1 / 89.5 / 84.8 and 76.6 / 82.7 / 77.6 / 70.4 deg | transistors | met |
| core_pm_diff1 (signoff/alcyra_core.toml) | at least 60 deg | 65.1 deg at worst (ss_hot) | transistors, OTA1 and bias extracted | met, SIGNOFF PASS of the core |
| power (power.supply_uw) | at most 550 uW | 549.25 uW at tt | transistors, core extracted | met |
| function_tt, function (tone.sndr_db) | at least 80 dB | 76.3 / 59.5 / 60.7 / 68.9 dB | transistors, core extracted | missed at every corner for a -6 dBFS, 5 kHz tone whose HD2 to HD4 fall in band (doc/notes/chan-09); the former 20 kHz tone gave 82.1 / 80.1 / 72.4 / 79.8 dB, but its harmonics lie above the band |
| startup | at most 20 us | no figure at any corner | transistors, core extracted | missed: OTA1's per-cycle common mode alternates by about 28 mV |
| full_scale | 0.78 to 0.82 V | 0.800 / 0.809 / 0.795 / 0.802 V | transistors, core extracted | met |
| deadtime, chop_window | at least 5 ns, at least 0.2 ns | 6.96 / 9.83 / 10.25 / 5.62 ns and 0.65 / 1.00 / 0.88 / 0.49 ns | transistors | met |
| distortion | at most -88 dBc | -77.4 (HD3) / -61.2 (HD2) / -62.5 (HD2) / -69.1 (HD3) dBc | transistors, core extracted | missed: the channel fails -88 dBc at every corner (doc/notes/chan-09) |
| offset (reported) | none | 3 sigma bounds -5.4 to 4.3 mV at tt, 20 samples | transistors, 20 mismatch samples | reported |
| logic_bench, logic_reset, flow | 0, 0, 0 violations and slack of at least 0 ns | 0, 0, 0, 126.5 ns setup, 0.22 ns hold | RTL in Icarus; modulator routed on sky130hd | met |

The chopped first stages cost the 20 kHz transistor tone 16 dB at tt: the same deck with both choppers
held gives 98.2 dB (hand run, doc/notes/chan-08), and in the start-up decks OTA1's output common mode alternates by
about 28 mV with the chopper's state, which fails the start-up row's 10 mV band at every corner
(with both choppers held, the start-up deck at tt keeps it within 3.1 mV and meets the row in
7.23 us, hand run). Each corner of the tone took 44 to 49 minutes in that CI run, and CI took
5445 s on 8 cores, against the 45 minutes asked of it (doc/notes/chan-07, listed in
`signoff/pending`).

The table below is the former channel, from its CI run.

The former channel ran in transistors and met its main row at every corner with the core drawn
and extracted. The DAC switches, the unit array, the first integrator, OTA1 and the bias mirror are
simulated from their extracted netlists in every channel bench, and clkgen, biquad, OTA2 and OTA3
from their schematics; signoff calls such a mixed figure "on the schematic". Unless a row says
otherwise, every figure below comes from `.ci/run` on a clean clone of commit f46d99f with an
empty HOME: exit 0, SIGNOFF OPEN for signoff/alcyra.toml with every failure listed in
`signoff/pending`, SIGNOFF PASS for signoff/alcyra_core.toml, 319 pytest tests, all four planted
faults caught. That run took 2817 s on 8 cores, 117 s over the 45 minutes that CI allows
(doc/notes/chan-06 shows where the time goes). Running pytest and the drawn core's sign-off beside
the channel's was tried afterwards and started the tone runs later, so `make test` runs them in
turn as in that run. `signoff/pending` lists every row that is not met and why.

| Row | Limit | tt / ss_cold / ss_hot / ff_hot | Source | State |
|---|---|---|---|---|
| sndr (model.sndr_db) | at least 80 dB | 76.7 / 75.4 / 73.9 / 76.8 dB | model, parameters from the extracted core | missed, follows the noise row |
| jitter (model.jitter_loss_db) | at most 1 dB | 0.006 / 0.95 / 0.063 / 0.0003 dB | model | met |
| group_delay (model.gd_flat_pct) | at most 5% | 0.09 / 0.65 / 0.49 / 0.28 % | model | met |
| model_match (match.error_pct) | at most 1% | 0.07 / 0.79 / 0.26 / 0.17 % | model against transistors | met |
| noise (noise.inband_uv) | at most 20 uV | 38.7 / 37.6 / 41.0 / 41.4 uV | .noise estimate, extracted capacitors | missed, three attempts recorded |
| settle1 | at most 80 ns | 91.0 / 147.2 / 115.8 / 93.3 ns | transistors, OTA1 extracted | missed, three attempts recorded |
| settle2 | at most 80 ns | 101.0 / 119.0 / 112.2 / 69.5 ns | transistors | missed, three attempts recorded |
| settle3 | at most 80 ns | 82.9 / 163.2 / 133.2 / 67.1 ns | transistors | missed, three attempts recorded |
| pm_diff1, pm_cm1 | at least 60 deg | 80.3 / 87.6 / 78.9 / 72.8 and 75.7 / 80.4 / 76.3 / 71.2 deg | transistors, OTA1 and bias extracted | met |
| pm_diff2, pm_cm2 | at least 60 deg | 97.0 / 101.5 / 95.4 / 91.4 and 81.5 / 85.4 / 82.4 / 77.3 deg | transistors | met |
| pm_diff3, pm_cm3 | at least 60 deg | 90.5 / 96.5 / 89.2 / 85.0 and 76.4 / 81.8 / 77.4 / 70.9 deg | transistors | met |
| core_pm_diff1 (signoff/alcyra_core.toml) | at least 60 deg | 80.3 / 87.6 / 78.9 / 72.8 deg | transistors, OTA1 and bias extracted | met, SIGNOFF PASS |
| power (power.supply_uw) | at most 550 uW | 548.5 uW at tt | transistors, core extracted | met |
| function_tt, function (tone.sndr_db) | at least 80 dB | 99.3 / 88.5 / 98.3 / 94.4 dB | transistors, core extracted | met for a 20 kHz tone, whose harmonics lie above the band |
| startup (startup.settle_us) | at most 20 us | 5.66 / no figure / 11.7 / no figure us | transistors, core extracted | missed at ss_cold and ff_hot (CM more than 10 mV from VCM) |
| full_scale (fullscale.vout_v) | 0.78 to 0.82 V | 0.796 / 0.808 / 0.793 / 0.798 V | transistors, core extracted | met |
| deadtime (clocks.deadtime_ns) | at least 5 ns | 6.95 / 9.82 / 10.24 / 5.61 ns | transistors | met |
| distortion (tone.hd_max_dbc) | at most -88 dBc | -46.2 / -45.6 / -46.2 / -46.1 dBc | transistors, core extracted | missed; harmonics of a 20 kHz tone, above the band, read with the filtered quantization noise |
| offset (offset.vos_mv, reported) | none | 3 sigma bounds -6.6 to 6.5 mV, samples -3.7 to 3.8 mV | transistors, 20 mismatch samples at tt | reported |
| logic_bench, logic_reset (rtl) | 0 failures, 0 unknown outputs | 0 and 0 | RTL in Icarus | met |
| flow_drc, flow_setup, flow_hold (flow) | 0, at least 0 ns, at least 0 ns | 0 violations, 126.5 ns, 0.22 ns | modulator routed on sky130hd | met |

The noise row misses by about a factor of two: the in-band flicker of the first stages and the
folded white noise are each near 27 uV (doc/notes/noise-01 to noise-04), and the model's SNDR
follows it. Without noise the model gives 91.7 dB at tt. Start-up is met at tt and ss_hot, and at
ss_cold and ff_hot an OTA output common mode stays more than 10 mV from VCM, because the CMFB has
no error gain. The offset bench also prints each OTA's output common mode under mismatch (sigmas
of about 10 mV at tt). The combinations that CI does not run are recorded in doc/crossings.md from
a run before the benches were shortened (doc/notes/chan-06); every tone run there reached its
30-minute limit and has no figure, and `make crossings` was not run again since.

The function and distortion rows of both tables above come from a tone at 20 kHz, bin 2 of a 512-cycle record after
128 cycles of settling, and counted the in-band noise from the one free bin of the band (bin 1),
scaled to the band. Because every harmonic of this tone lies above 20 kHz, this SNDR cannot show
in-band distortion, and its distortion row read the filtered quantization noise of the modulator in
the harmonics' bins (the -46 dBc of the fifth harmonic at 100 kHz). The tone bench now plays a
-6 dBFS tone at 5 kHz, one period in 1024 cycles, so HD2 to HD4 fall in band. It runs the record as
two halves at once, each with 160 cycles of lead from its own operating point, removes the
filtered quantization noise by the best linear response to the bits (a 150-tap FIR plus offset,
fitted by least squares over both halves), and counts every other in-band bin as noise and
distortion (doc/notes/chan-09).

## Model, match, logic and flow

The model (model/, doc/notes/model-01) keeps the charge at each OTA's virtual ground per side and
phase, with the OTA's DC gain from the loop benches' decks and a table of settling shortfall
against step size from one channel run with stretched phases, both at the corner being judged, and
adds the noise bench's estimate as seeded white and 1/f sequences. The match bench runs a committed
200-cycle bitstream (tests/cases/match_bits.txt) on the transistors and on the model at the same
corner and compares their per-cycle means. The modulator's self-checking testbench and its reset
test run in Icarus (benches/rtl/, the rtl bench), and scripts/flow_bench.py takes the modulator
through the kit's OpenROAD flow on sky130hd (flow/, doc/notes/flow-01).

Four planted faults are caught: the clock generator without dead time (deadtime row), OTA2's
compensation capacitors at their default multiplier (pm_cm2 row; it also moves the model's figures,
doc/notes/model-01), one feedforward coefficient of the modulator with its sign swapped
(logic_bench row), and one Cd unit of the array drawn on the Cdamp side (LVS of dac_array).

## Drawn core

The DAC switches, the unit array, the first integrator, OTA1 and the bias mirror are drawn by one
short Magic Tcl script each in layout/ (`make layout` writes build/layout/CELL.gds). The unit array
places the Cd and Cdamp units of both sides on a 9 x 8 grid in common centroid, point-mirrored with
P and N exchanged, inside a ring of dummy units, and every unit drops identical tabs onto its
group's track. OTA1's input pair is common-centroid over two rows of 20 um fingers (ABBA and BAAB)
in one n-well, its loads are interdigitated with dummies, and the output stages, Miller capacitors
and CMFB capacitors are mirrored about the centre line. The wide pair fingers keep the extracted
OTA1 at 218 MOSFETs, which sets much of the run time of every channel bench. The bias mirror is one
row of 1 um fingers, interdigitated in pairs in a palindromic order with a dummy at each end.
signoff/alcyra_core.toml checks the five cells (DRC in KLayout and Magic, LVS, capacitance-only
extraction), judges the locked row core_pm_diff1 on the extracted OTA1 and bias with the loop1
bench, and catches a planted layout fault (one Cd unit of side P drawn on the Cdamp side of the
map, which LVS refuses). The same cells carry their layout keys in signoff/alcyra.toml, so every
channel bench simulates them extracted, without the wire-load estimates their schematics carried
before.

| Cell | Area (signoff) | Picture |
|---|---|---|
| dac | 953 um2 | doc/img/dac.png |
| dac_array | 22,494 um2 | doc/img/dac_array.png |
| integrator | 40,142 um2 | doc/img/integrator.png |
| ota1 | 35,829 um2 | doc/img/ota1.png |
| bias | 668 um2 | doc/img/bias.png |

The extracted bias mirror gives 4.0 uA per output at 10 uA in, where its schematic gave 3.3 uA,
because ngspice picks a device's model bin from its whole width and the schematic's diode and
outputs fall into different bins (doc/notes/layout-05-bias.md). Every OTA therefore runs on the
drawn mirror's current.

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
| layout/ | Magic Tcl scripts of the drawn core: dac, dac_array, integrator, ota1, bias |
| rtl/ | modulator and its generated coefficient package |
| model/ | real-number channel model, its Icarus top and the parameters of a tt run |
| flow/ | OpenROAD flow configuration and timing script of the modulator |
| benches/ | ngspice benches, the modulator's co-simulation wrapper and its logic testbenches |
| scripts/ | NTF synthesis, the command benches (model, match, noise, rtl, flow) and the post scripts |
| meas/ | measurement code used by the post scripts |
| signoff/ | sign-off configuration, locked limits and the list of open items |
| doc/ | datasheet, design review, budget, corner crossings, design notes and pictures (doc/img) |
| tests/ | pytest tests, own test inputs and planted faults |

## Running

You need the `signoff` command installed on the machine, with ngspice (with XSPICE and d_cosim),
xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with its flow scripts under
`$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Run the channel's transistor tone at the typical corner and print its table (the co-simulated tone's
two halves run at once on two cores; each corner took 44 to 49 minutes in the CI run named above). The table is printed even when a row misses, and the command keeps the exit
status of `signoff`:

    make channel

Run the tone, settling and loop benches once at the combinations that CI does not run (ff at
1.98 V and -40 C, tt at 1.62 V and 1.98 V, sf and fs at 1.8 V and 27 C) and rewrite
doc/crossings.md (not part of CI; the tone alone takes two cores for about as long as a corner of it in CI):

    make crossings

Redraw the datasheet's curves from named runs (doc/datasheet.md says which):

    python3 scripts/datasheet_plots.py --tone RUN/tone/tt/tone_a/tone.txt --tone RUN/tone/tt/tone_b/tone.txt \
        --settle RUN/settle1/tt/settle.txt

Run every test (what `.ci/run` calls): netlists and RTL images are built from source, pytest runs
the measurement and logic tests, and `signoff run` judges every configuration in `signoff/`.

    make test

## Open items

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints.

# Current-buffer compensation and the second attempt at the main row

The three OTAs keep their PMOS input pair, class-AB output stage and switched-capacitor CMFB, but
the Miller capacitor no longer returns to the first-stage node through a triode nulling device.
Each NMOS load now sits below an NMOS cascode, and the Miller capacitor connects the output to the
cascode's source (current-buffer compensation). The output PMOS is three times wider (two times in
OTA3), and its idle current is set by a separate replica diode (MPRD) instead of the IBIAS node.
With these OTAs the whole-channel tone at tt gives 99.5 dB of in-band SNDR against 80 dB, where the
first channel gave 73.8 dB. This is the second recorded attempt at function_tt, and it meets it.

## What limited the first OTAs

Internal nodes of OTA1 were saved in copies of the settle1 deck. At the p2 edge the bottom-plate
short delivers the DAC and Cdamp charge within 2 to 3 ns. The output of OTA1 carries only its wire
load, so it follows the virtual ground through Cint1, and both move the wrong way by about 0.3 V
per side. Three limits then followed one another:

- The output PMOS could not source the charge back, because its gate sits 0.8 V above xp and xp
  cannot fall below ground, so its gate drive ends near 1 V.
- Once the output PMOS was made stronger, the first-stage node xp was held by the Miller
  capacitor, and the output recovered at the load current over Cm (about 6 V/us), not faster.
- After the slew, the nulling device's zero and the second pole left a doublet, and the error
  decayed with a time constant of about 45 ns.

With current-buffer compensation the compensation current enters the low-impedance cascode source,
so xp carries only its own small capacitance and swings as far as the class-AB stage needs, and no
zero has to track a pole that moves with the load between phases.

## Variants tried

The runs below were made with ngspice on copies of the settle1 deck as `signoff sim` writes it,
with the cells replaced. The first block used the earlier settle stimulus, before the band was taken
from a settled phase, and ngspice's default compatibility mode rather than the `hsa` mode that
signoff sets. Its figures compare variants with one another only. Figures are integrating /
holding window, or the worse one where a single figure is given.

| OTA1 variant, earlier stimulus | settle1 |
|---|---|
| first-cut OTA, deck copy that saves inner nodes | 213 / 251 ns |
| bottom-plate short gates ramped with 15 ns RC | 229 / 251 ns |
| output PMOS three times wider | 277 / 205 ns |
| adaptive tail and load boost from a sense pair (slew only) | 222 / 267 ns |
| adaptive boost and wider output PMOS | 266 / 206 ns |
| current-buffer compensation, wider output PMOS, adaptive boost | 94 / 78 ns |
| same without the adaptive boost | 97 / 80 ns |
| current-buffer compensation with the first-cut output PMOS | 98 ns |
| current-buffer compensation, 1.5 kOhm in the bottom-plate shorts | 100 ns |
| current-buffer compensation, 4 kOhm in the bottom-plate shorts | 130 ns |
| current-buffer compensation, first stage at 1.5 times the current | 66 ns |

The adaptive boost was dropped because it changed nothing once the output stage and the
compensation were fixed. A series resistance in the shorts spreads the charge but leaves a slow
exponential tail, so it made settling worse.

The second block used the present settle stimulus. The first stage of OTA1 runs at 1.25 times its
former current and that of OTA3 at about 1.2 times, and OTA2 and OTA3 use input pairs at L = 1 um,
which settled OTA2 about 15 ns faster. With the first sizing that settled every stage within 80 ns
the channel drew 601 uW (`signoff sim` power bench, tt, private configuration listing the trial
netlists), so the currents of the bias branches, the CMFB mirrors of OTA2 and the tail of OTA3
were cut until a close variant drew 551 uW. The landed cells draw a little less than that variant
(supply currents in the loop benches of 100.8, 98.1 and 70.2 uA against 100.1, 96.6 and 76.3 uA).

## Results at tt

`signoff sim signoff/alcyra.toml BENCH --corner tt` on the schematics of this commit. A trial
netlist that differed only in the CMFB mirror widths and the tail of OTA3 gave 99.7 dB and 551.2 uW.

| Bench | Figure |
|---|---|
| tone | 99.5 dB in-band SNDR, fifth harmonic bin at -46.1 dBc |
| settle1 | 86.8 / 80.0 ns |
| settle2 | 100.3 / 75.3 ns |
| settle3 | 75.6 / 82.6 ns |
| loop1, loop2, loop3, lower differential margin | 85.9, 97.0, 90.5 deg |
| loop1, loop2, loop3, lower common-mode margin | 77.8, 81.5, 76.4 deg |
| power | 542.9 uW |

The settle benches now run at reltol = 1e-4. At the default tolerance the last entry into a band of
50 to 180 uV moved by up to 10 ns with the order of the netlist lines alone.

## Simulator mode of the trial runs

The trial settle runs of both blocks above ran ngspice without `set ngbehavior=hsa`, which signoff
writes into its start-up file for the kit. In that mode the same netlists settled 10 to 20 ns
faster than under signoff (settle1 76.8 against 86.8 ns, settle2 78.1 against 100.3 ns), so the
sizes were chosen on figures that were too optimistic. Copy the `.spiceinit` that signoff writes under build/signoff/NAME/spice/ into any folder where you
run a deck by hand. The loop, power, noise and tone figures above all come from signoff itself.

## Trial figures at the other corners

One settle run per corner on the trial netlists, ngspice without the `hsa` mode and at the default
tolerance, present stimulus (integrating / holding). Expect the signoff figures to be slower:

| Corner | settle1 | settle2 | settle3 |
|---|---|---|---|
| ss_cold | 139 / 83 ns | 104 / 66 ns | 159 / 115 ns |
| ss_hot | 78 / 104 ns | 92 / 64 ns | 110 / 126 ns |
| ff_hot | 70 / 77 ns | 80 / 64 ns | 72 / 72 ns |

At ss_cold the cascode sources of OTA1 sit near 0.11 V, so the loads leave saturation during the
step. vcas must rise with the loads' Vdsat at the cold corner before the corners can close.

## Corners under CI

`.ci/run` on a clean clone of commit be2f30e gave the tone 99.5, 94.1, 98.2 and 100.9 dB at tt,
ss_cold, ss_hot and ff_hot, so the function row is met at every corner. settle1 gave 166.6, 104.3
and 88.5 ns, settle2 122.5, 112.4 and 71.6 ns and settle3 166.3, 133.2 and 66.6 ns at ss_cold,
ss_hot and ff_hot.

## What remains

The settle rows still miss 80 ns at tt by 3 to 20 ns, and by much more at the slow corners, with
the power row 7 uW from its limit. This is the second recorded attempt at settle1 to settle3. The slow parts of the error are a
common-mode recovery with a time constant of 12 to 15 ns that leaks into the differential output,
and the cascode gate node vcas, which is disturbed by the step and recovers through a 2 uA diode.

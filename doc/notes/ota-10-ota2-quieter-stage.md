# OTA2 with triode fixed loads

OTA2 keeps the folded, chopped first stage of ota-08, its ports, its phase use and its chopper.
Three things changed. The fixed loads MLN and MLP are now short LVT devices in triode with their
gates at VDD, so each behaves as a resistor of about 16 kOhm that drops 0.34 V at tt. The cascodes
MCN and MCP and their bias replica are LVT devices. The cascode bias is no longer a long diode. vcas
is now the top of a replica stack (a cascode at 1/13.5 over a load at 1/16.6), so the fold nodes
settle where each load carries 16.5 times the replica current at every corner. The Miller capacitors
are 3.16 pF in place of 3.27 pF, which gives back the crossover the triode loads take, and the error
tail is trimmed from 9.9 to 9.8 uA to hold the supply current. The common-mode loads MLCN and MLCP,
the error pair and the output stage are those of ota-08.

At tt the white noise at 1 MHz falls from 19.1 to 17.2 nV/rtHz at the output, and the excess over
the pair from 5.1 to 4.2. In the channel's noise estimate OTA2's folded term falls from 27.7 to 24.2
uV and its in-band term from 9.6 to 8.1 uV, which with the OTA1 of noise-06 brings the channel from
43.8 to 41.4 uV. The supply current, every loop margin and the headroom rows hold. settle2 at tt is
85.7 ns against 83.3 ns for the ota-08 stage with the same neighbours, and at ss_hot it is 18.8 ns
longer.

This is the fifth recorded attempt at settle2 and the second at the noise row on the chopped stages.

## Operation

The ports and their use are those of ota-08.

| Branch | Devices | Sets |
|---|---|---|
| fixed loads | MLN, MLP (nfet_01v8_lvt, W = 1, L = 4, gate at VDD) | 20.8 uA per side at 0.34 V, in triode |
| cascode bias | MPCS, MNCS (LVT, 1.48 / 0.5), MNLR1 to MNLR3 (LVT, 0.42 / 9.3 in series, gates at VDD) | vcas = Vgs of a cascode replica above the drop of a load replica |
| common-mode loads | MLCN, MLCP (as ota-08) | the rest of the fold current, 10.5 uA per side |

In a one-device run of this kit a load in deep triode makes 1.3 to 1.45 times 4kT·g_ds of channel
noise, where the saturated load of ota-08 made about 2.3 times 4kT·gm (noise-06). At the same
current and 0.34 V across it the triode load makes 0.30 times the noise of the saturated load it
replaces. Its current follows VDD and the mobility, so on a fixed vcas the fold voltage would set
it. The load replica in the vcas stack has the same gate and the same V/Vov as MLN, so vcas rises by
the load drop, and the load current stays a fixed multiple of the 1.26 uA replica current. The fold
voltage then tracks the drop instead, from 0.28 V at ss_cold to 0.57 V at ss_hot. At ss_hot the fold
chopper and the pair set the limit, so the drop at tt is kept near 0.34 V.

The lower fold impedance (the loads, the pair and the common-mode loads in parallel, 12 kOhm against
28 kOhm) lets more of the cascodes' flicker reach xn. With triode loads, regular cascodes put 5.4 uV
each in the band at the sampling node (variant 6 below) and LVT cascodes 2.0 uV (variant 7). The
kept stage gives 1.6 uV against 2.3 uV for the ota-08 stage. Their lower Vt also keeps the vcas
branch's PMOS mirror 0.23 V above its V_DSAT at ss_hot. The pair's signal current divides between
the load and the cascode, so the crossover fell 2 % at the same Cm, which the 3.16 pF capacitors
restore.

## Device table

Frozen integrating state of loop2 at tt, one side where the stage is symmetric. Devices not listed
are those of ota-08.

| Device | Type | W / L (um) | Current (uA) | V_DS (V) | V_DS - V_DSAT (mV) |
|---|---|---|---|---|---|
| MLN, MLP | nfet_01v8_lvt | 1 / 4 | 20.8 | 0.340 | triode |
| MLCN, MLCP | nfet_01v8 | 6 / 0.25, 12 fingers | 10.5 | 0.346 | 273 |
| MCN, MCP | nfet_01v8_lvt | 20 / 0.5, 5 fingers | 16.2 | 0.564 | 494 |
| MNCS | nfet_01v8_lvt | 1.48 / 0.5 | 1.26 | 0.597 | diode |
| MNLR1 to MNLR3 | nfet_01v8_lvt | 0.42 / 9.3 each | 1.26 | 0.345 in all | triode |
| MIN, MIP | pfet_01v8_lvt | 336 / 0.35, 28 fingers | 15.2 | 0.515 | 466 |
| MPET | pfet_01v8_lvt | 19.6 / 1, 5 fingers | 9.8 | | |
| CMN, CMP | cap_mim_m3_1 | 22.9 x 22.9, MF = 3 | 3.16 pF | | |

## Figures

`signoff sim signoff/alcyra.toml loop2 --corner tt,ss_cold,ss_hot,ff_hot --schematic -j 3`, on the
schematic. Margins and crossovers are integrating / holding state. headroom_mv is now the least V_DS
- V_DSAT of the pair, the common-mode loads, the cascodes and the top sources in either frozen
state, because the fixed loads work in triode by design and the pair is the device that the fold
voltage squeezes.

| Corner | pm_diff (deg) | fc_diff (MHz) | pm_cm (deg) | fc_cm (MHz) | CM error (mV) | headroom_mv | idd_ua | gain_db |
|---|---|---|---|---|---|---|---|---|
| tt | 73.8 / 69.2 | 13.8 / 15.7 | 67.6 / 68.0 | 11.5 / 11.8 | -2.7 | 273 | 94.4 | 80.9 |
| ss_cold | 75.2 / 70.8 | 12.3 / 13.9 | 71.2 / 71.6 | 8.9 / 9.1 | -0.6 | 233 | 82.7 | 79.8 |
| ss_hot | 72.9 / 68.6 | 9.9 / 11.3 | 62.7 / 63.0 | 10.2 / 10.5 | +4.0 | 217 | 89.3 | 78.2 |
| ff_hot | 71.7 / 67.0 | 15.1 / 17.2 | 64.9 / 65.3 | 13.2 / 13.6 | -8.4 | 260 | 103.0 | 80.2 |

The same runs print the noise of the frozen integrating state. noise_white_nv is the output density
at 1 MHz less the flicker of the pair, loads, cascodes and top sources, and noise_peak_ratio is the
highest white density above 1 MHz over that value.

| Corner | noise_white_nv | noise_white_excess | noise_peak_ratio |
|---|---|---|---|
| tt | 17.2 | 4.25 | 1.00 |
| ss_cold | 14.4 | 4.60 | 1.00 |
| ss_hot | 21.3 | 4.24 | 1.00 |
| ff_hot | 20.1 | 4.19 | 1.00 |

The common-mode error spreads over 12 mV against 8 mV in ota-08, because the fold voltage that the
common-mode loads see now moves with the load drop (0.28 to 0.57 V), while their replica diodes in
the error amplifier sit at 0.65 V. The common-mode crossover fell from 13.0 to 11.5 MHz at tt,
because part of the common-mode current now flows into the loads.

### settle2

Integrating / holding window in ns. The row of this stage is `signoff sim signoff/alcyra.toml
settle2 --corner tt,ss_cold,ss_hot,ff_hot -j 3` on the schematics of OTA1, OTA2 and OTA3 of that
time, the drawn cells extracted. The ota-08 row uses the decks that run wrote, with the ota-08
netlist in place of OTA2, run by hand (/tmp/ota2-work/v0/settle2F_CORNER). At tt `signoff sim
signoff/alcyra.toml settle2 --corner tt` on the ota-08 stage gave the same 83.3 / 64.8 ns. The
neighbours move while OTA1 is redrawn. With those of an hour earlier the ota-08 stage gave 81.3 /
96.8 ns at ss_hot, so only rows from the same decks compare.

| Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ota-08 stage | 83.3 / 64.8 | 109.0 / 75.9 | 98.1 / 96.0 | 90.4 / 70.0 |
| this stage | 85.7 / 60.6 | 101.2 / 80.3 | 116.9 / 97.5 | 90.4 / 70.4 |

At ss_cold the integrating window is the clean exponential of ota-08 and settles 8 ns sooner. At
ss_hot the output sits 147 uV from its final value at 97 ns and then decays with a time constant
near 20 ns, against 59 uV for the ota-08 stage. The small-signal loops at ss_hot match those of
ota-08 within 8 % in gain and 2 degrees in phase from 0.1 to 100 MHz, so the tail is a large-signal
effect. On variant 14 with the earlier decks (116.5 ns) a 3 pF vcas bypass left it unchanged (116.5
ns), Cm = 3.27 pF gave 115.2 ns and a slower common-mode loop (cross-coupled devices at half width)
111.5 ns, so the common-mode loop takes part in it. It is not traced yet.

## Noise

`signoff sim signoff/alcyra.toml noise --corner tt`, the drawn cells extracted. The run of variant
14 used OTA1 on its schematic as in noise-06. The run of the kept stage took OTA1 from its redrawn
layout, which moved OTA1's folded term from 28.0 to 30.9 uV, so its channel figure compares with
neither earlier one. OTA2's own terms are the same in both runs.

| Term | ota-08 stage (noise-06) | Variant 14 | Kept stage |
|---|---|---|---|
| OTA2 folded | 27.7 uV | 24.2 uV | 24.2 uV |
| OTA2 in band | 9.6 uV | 8.1 uV | 8.1 uV |
| of which flicker the choppers leave | 7.2 uV | 5.6 uV | 5.6 uV |
| ota2_white_excess | 5.10 | 4.24 | 4.24 |
| channel in-band noise | 43.8 uV | 41.4 uV | 43.4 uV (OTA1 from its layout) |

White noise at 1 MHz by device in the run of the kept stage:

| Devices | ota-08 stage | This stage |
|---|---|---|
| Common-mode loads MLCN, MLCP | 40.6 % | 44.4 % |
| Input pair | 19.6 % | 23.6 % |
| PMOS top sources | 10.2 % | 14.8 % |
| Fixed loads MLN, MLP | 25.2 % | 9.4 % |
| Output density | 19.1 nV/rtHz | 17.2 nV/rtHz |

The differential output density of the noise bench's frozen network rises to 25.6 nV/rtHz near 30
MHz with the ota-08 stage, 1.34 times its white density at 1 MHz, and to 21.7 nV/rtHz at 28 MHz with
this stage, 1.26 times (OTA2 spectra of the runs above). The loop2 network shows no rise above the 1
MHz white density with either stage. The rise comes mostly from the cascodes. Their gate-referred
noise appears at the output from the loop crossover up to the local cascode loop's pole pair,
because that loop holds the Miller current constant and the output follows the cascode source. In
loop2 at tt the cascodes make 42 % of the white output noise integrated from 1 MHz to 1 GHz through
a 66 MHz pole, with the ota-08 stage and with this one. That share scales with 1/gm of the cascodes
and hardly with Cm, which is why Cm = 4.9 pF (variant 1 below) cut that integral by 5 % only.

## What limited the circuit

- **The cascodes as an output noise source.** With current-buffer compensation the output follows
  the cascode's gate-referred noise between the loop crossover and the cascode loop's pole pair.
  Only more cascode gm lowers it, and the power row leaves no current for it. Lowering the pole pair
  (variants 15 and 16) cut the integral by 3 to 4 % and cost 6 to 12 degrees of differential margin.
- **Headroom at the fold node.** The pair's drain at ff_hot and the fold chopper's resistance at
  ss_hot (VDD = 1.62 V) cap the fold voltage near 0.57 V. A saturated load needs 0.31 V of Vdsat
  plus its margin, a common-source node under the loads needs another 0.1 V, and a regular-Vt pair
  (variant 17) lifts the tail by 0.5 V and leaves the tail source 7 mV above its V_DSAT at ss_cold.
- **Balance of a common-mode device under both loads.** Moving the common-mode control to one device
  MLC below both loads takes its noise out of the differential path (variants 3 to 12, white excess
  2.7 to 3.4, folded term 17.5 uV). MLC then runs at 0.1 to 0.2 V of V_DS while the error
  amplifier's replica diodes sit at 0.65 V, so the current MLC gives at the error pair's balance
  moves across corners. With the error gain the loop can afford, the common-mode error reached 27 mV
  or more at some corner in every sizing that held pm_cm. Its drain node is also high-impedance,
  which multiplies its gate-drain capacitance and slows the error amplifier's output.

## Variants tried

Loop figures come from hand runs of the loop2 deck as signoff writes it (header at the corner, the
bias cell and the trial netlist, ngspice with the signoff `.spiceinit`) in
/tmp/ota2-work/VARIANT/CORNER.loop2, at tt unless noted. "Integral" is the loop2 white output noise
from 1 MHz to 1 GHz through a 66 MHz pole (140.5 uV for the ota-08 stage). Noise-bench figures come
from scripts/noise_bench.py run by hand on OTA2 alone (`--runs ota2`, /tmp/ota2-work/VARIANT/nz_tt2)
in the stored channel netlist, with the OTA1 and OTA3 terms of the same bench's run on the ota-08
stage, which reproduced noise-06 (27.7 / 9.6 uV).

| # | Variant | pm_diff | pm_cm / fc_cm (MHz) | CM error (mV) | white excess | integral (uV) | OTA2 folded / in band (uV) |
|---|---|---|---|---|---|---|---|
| 0 | ota-08 stage | 75.2 / 70.8 | 66.2 / 13.0 | -1.5 | 5.10 | 140.5 | 27.7 / 9.6 |
| 1 | Cm = 4.9 pF | 82.2 / 79.3, fc 9.1 | 75.2 / 8.7 | -1.5 | 5.11 | 133.9 | |
| 2 | top sources 1.5 times wider (110.5 uA) | 76.9 / 72.9 | 72.0 / 10.4 | -33.6 | 6.64 | 135.0 | |
| 3 | one short MLC (61 units) under saturated loads of 24 fingers | 75.1 / 70.6 | 55.3 / 10.2 | -25.3 | 3.60 | 132.1 | |
| 4 | 3 with triode LVT loads, gate at VDD | 75.2 / 70.9 | 67.5 / 9.4 | -24.4 | 2.70 | 118.6 | |
| 5 | 3 with triode loads, gate at vcas | | | | 3.10 | 124.5 | |
| 6 | 4 with the replica cascode bias | 75.4 / 71.2 | 58.7 / 12.9 | -20.9 | 2.70 | 117.6 | 19.2 / 16.1 |
| 7 | 6 with LVT cascodes, 100-unit MLC, 4:1 error load | 74.9 / 70.6 | 64.2 / 10.0 | +7.1 | 2.76 | 113.0 | 17.5 / 7.8 |
| 8 | 7 with cascodes at W = 40, L = 1 | 73.8 / 69.4 | 61.2 / 10.0 | +7.1 | 2.77 | 117.8 | 18.2 / 6.3 |
| 9 | 7 with the load drop cut to 0.22 V | 74.6 / 70.3 | 60.5 / 11.9 | +8.5 | 3.40 | 113.6 | |
| 10 | 7 with the load drop cut to 0.26 V, MLC at 80 units | 70.5 (hold) | 69.7 / 9.0 | -14.7 | | | |
| 11 | 10 with a fixed LVT part on vx and a 20-unit MLC | 70.5 (hold) | 67.4 / 5.0 | -11.7 | | | |
| 12 | 9 with an integrating error load (mirror, AC-coupled diode) | 70.3 (hold) | 68.5 / 7.0 | +1.6 | | | |
| 13 | ota-08 common-mode loads, triode LVT fixed loads on the replica bias, LVT cascodes | 74.5 / 70.1 | 68.2 / 11.2 | -1.8 | 4.23 | 126.3 | 24.1 / 8.1 |
| 14 | 13 with Cm = 3.16 pF | 73.8 / 69.2 | 67.4 / 11.6 | -2.1 | 4.24 | 126.9 | 24.2 / 8.1 (signoff) |
| 15 | 3 with the output idle current cut by a quarter | 70.0 / 64.6 | 51.3 / 10.2 | -25.3 | 3.60 | 128.6 | |
| 16 | 3 with 100 fF more on xn and xp | 64.9 / 59.1 | 48.0 / 10.3 | -25.4 | 3.60 | 127.0 | |
| 17 | ota-08 stage with a regular-Vt pair | 77.4 / 73.9, fc 10.3 | 66.2 / 12.8 | +3.9 | 6.19 | | |
| 18 | 14 with the error tail at 9.8 uA (kept, 94.4 uA) | 73.8 / 69.2 | 67.6 / 11.5 | -2.7 | 4.25 | 126.9 | see Noise |

Variant 1 shows that Cm buys little noise here, because the cascodes dominate the integral. Variants
3 to 12 took the common-mode loads out of the differential path. The triode loads (4) gave the
largest single step, and the replica bias (6) made their current independent of VDD and mobility,
but with regular cascodes the lower fold impedance tripled the cascodes' in-band flicker (16.1 uV).
LVT cascodes (7) removed that and gave the lowest noise of all (folded 17.5, in band 7.8 uV, channel
37.8 uV). Variant 7 failed at ss_hot, where the load drop grew to 0.59 V and the common-node device
ran out of V_DS (fc_cm 4.0 MHz, CM error +17.8 mV). With the drop cut to 0.22 V (9) it kept its
V_DS, but no sizing of MLC and the error load held both pm_cm >= 60 degrees and the common-mode
error within a few mV at the four corners. A grid of 18 sizings at a load drop of 0.26 V (MLC of 80,
100 and 120 units, at L = 0.25 and 0.35 um, error loads 4:1, 3:1 and 5:2) reached a common-mode
error of 27 mV or more at some corner wherever pm_cm held 60 degrees at all four. Variant 10 is the
best of that grid (pm_cm 69.7 / 69.7 / 64.4 / 71.7 at tt / ss_cold / ss_hot / ff_hot, CM error -14.7
/ -20.8 / +8.2 / -26.8 mV). The fixed part (11) cut the crossover to 5 MHz and still left up to 19
mV. The integrating error load (12) held the error within 2 mV at tt and ff_hot, but its operating
point did not converge at ss_cold and ss_hot, and a stage whose operating point the channel benches
cannot find was not an option. Variant 13 keeps the ota-08 common-mode loop, whose balance holds
because MLCN sits on the fold node as before, and takes the triode loads and LVT cascodes from the
common-node variants. Variant 14 drew 94.6 uA, 0.1 uA above the ota-08 stage, because the vcas
mirror now sees a larger V_DS. Trimming the error tail (18) brings it to 94.4 uA and is kept. Taking
the 0.1 uA from the vcas mirror instead (W = 1.9) lowered the load current and moved the common-mode
error to -5.5 mV at tt and -11.1 mV at ff_hot.

Each attempt at settle2 and noise on this stage:

| Run | Figure | Cause of the slow or noisy part | Fix that followed |
|---|---|---|---|
| noise, variant 6 by hand | folded 19.2, in band 16.1 uV | cascode flicker through the lower fold impedance | LVT cascodes (7) |
| noise, variant 7 by hand | folded 17.5, in band 7.8 uV | none, but the loop fails at ss_hot | variants 9 to 12 |
| noise, variant 8 by hand | folded 18.2, in band 6.3 uV | the larger cascode loads the source node | dropped |
| noise, variant 13 by hand | folded 24.1, in band 8.1 uV | common-mode loads back in the differential path | kept for its balance |
| settle2 tt, variant 14 by hand | 85.7 / 60.6 ns | integrating tail 2.4 ns longer than the ota-08 stage's (83.3 ns) | none within the power row, Cm = 3.27 pF is slower |
| settle2 tt, variant 14, signoff | 85.7 / 60.6 ns | as above | as above |
| settle2 ss_cold, ss_hot, ff_hot, variant 14, signoff | 103.9 / 116.5 / 90.4 ns | at ss_hot a 140 uV tail after 97 ns | vcas bypass, Cm and a slower CM loop tried by hand (116.5, 115.2, 111.5 ns), not traced |
| noise tt, variant 14, signoff | folded 24.2, in band 8.1 uV, channel 41.4 uV | common-mode loads (44 % of the white noise) | error tail trimmed for the supply current (18) |
| settle2 all corners, variant 18, signoff | 85.7 / 101.2 / 116.9 / 90.4 ns | as for variant 14 | open |
| noise tt, variant 18, signoff | folded 24.2, in band 8.1 uV | common-mode loads | open, see below |

## Planted fault

With CMN and CMP at the symbol's default multiplier (MF = 1, 1.05 pF), loop2 by hand on the patched
schematic gives pm_cm 39.3 / 36.0 and pm_diff 49.8 / 41.6 degrees at tt, and pm_cm 44.7 / 42.1 at
ss_cold, so pm_cm2 still catches it. tests/faults/ota2_miller_cap_default_multiplier.patch was
regenerated for the new capacitor lines.

## What remains

| Item | Now | Target | Lever |
|---|---|---|---|
| white excess over the pair | 4.2 | 2 | The common-mode loads make 44 %. A common-mode device under both loads reaches 2.7 to 3.4 (variants 4 to 9) once the error amplifier's replica runs at the common node's V_DS, or its balance no longer depends on a replica. |
| OTA2 folded term | 24.2 uV | | The cascodes: more gm in them, or a compensation node whose series element is quieter than 1/gm of a cascode. |
| settle2 at ss_hot | 116.9 ns | 80 ns | Trace the 140 uV tail, which the small-signal loops do not show. |
| common-mode error | -8.4 to +4.0 mV | a few mV | The fold voltage the common-mode loads see moves with the load drop. A gate bias for the loads that does not follow VDD would narrow it. |
| common-mode crossover | 8.9 to 13.6 MHz | 13 to 15 MHz | more error-pair current, as in ota-08 |
| flicker of the loads | 21 uV per side in the band at the sampling node with the chopper held, against 5.6 uV for ota-08 | | The chopper moves it to fs/2. A load four times larger in area at the same W/L would cut it by four. |

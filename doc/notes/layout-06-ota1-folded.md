# OTA1 layout for the folded, chopped first stage

`layout/ota1.tcl` draws the OTA1 of `xschem/ota1.sch` (doc/notes/ota-07) as rows of kit-generated
transistors between two columns of MIM capacitors. Met1 is kept to the devices, taps and supply
straps. Met2 carries the horizontal tracks, met3 the vertical risers, and met4 the capacitors'
wires. The cell is 200.7 um by 178.5 um, and signoff reports 35,829 um² for it. Every device keeps
the finger count of the schematic, so the drawing needs no change to `xschem/ota1.sch`.

## Floorplan

From the bottom, the core holds these rows:

| Row | Devices |
|---|---|
| loads | XMLN/XMLP in seven rows of eight fingers, below them a short row with the odd finger of each, XMNL, XMNLC and XMNK, and the two fingers of XMNDC at the sides |
| N | NMOS input chopper and fold-node chopper at the centre, XMNSL, XMNS, XMNE and XMNX at the left, XMNG, XMNR and XMNQ at the right |
| B0 and B1 | XMIP/XMIN, 16 fingers of each in every row |
| A1 | XMPT, the PMOS input chopper at the centre, XMPTL, XMPTC and XMPC |
| C | XMCN/XMCP at the centre, XMOPN and XMONN at the sides |
| switches | two mirrored banks at the sides, NMOS below and PMOS above a shared channel |
| T | XMTN/XMTP at the centre, XMOPP, XMPB, XMPX and XMPL at the left, XMPK, XMPR, XMPGR, XMPQ and XMONP at the right |

Rows B0 to A1 share one n-well, and the PMOS of the switch banks share another with row T. The VDD
strap runs up the left side of the core and the VSS strap up the right. Each side has a bus of
twelve risers for its MIM nets. The capacitors of each side are stacked beside it, from the top:
CBP, CRP, CRN, CBN, CR, CS and the three CM units. The level-shift capacitors are at the top, beside
the switch banks and the output devices they serve. The P side (OUTP, sp, xp) is at the left.

The column is taller than the core, and its third CM unit reaches 22 um below the core. Only the sp
and OUTP risers (sn and OUTN on the right) run down that far, so the added unit puts no wire on xn, xp,
the output gates or the refresh nets.

XMNSL stands outside XMNS at the left end of row N, and a short met2 link below the devices joins its
drain to the source of XMNS (nsl). Its gate takes vref on a met2 track of its own, 1.3 um above its
gate contact and below the gate tracks, which crosses the row to the vref riser right of the centre
line.

| Port | Layer | Place |
|---|---|---|
| INP, INN, CH, CHB, IBIAS | met3 | top end of the net's riser in the core |
| OUTP, OUTN | met3 | top end of the net's bus riser |
| VCM, PH, PHB, PI, PIB | met2 | channel or clock track at the centre line |
| VDD, VSS | met1 | VDD strap at row T's n-tap, VSS strap at its bottom end |

You set the sizes at the top of the script, each core riser's place in one list (P-side nets to
the left of the centre line) and each bus riser's in another.

## Matching

The pair is drawn as before, in groups of two fingers around a shared drain with the tail on the
strips in between. Row B0 runs ABBA and row B1 runs BAAB, and a dummy finger at each end of every
row has its gate and both strips on the tail.

The loads use the same groups with a VSS dummy at each end, four groups to a row, ABBA and BAAB in
turn, so every row is common-centroid along x and the seven rows together in y. Each load has 29
fingers, so 28 of them sit in these rows. The odd finger of each shares a source strip with its
twin in the short row below, across the centre line.

The cascodes are four single-finger islands in the order XMCN, XMCP, XMCP, XMCN. The top sources
are drawn ABBA in two-finger groups around a shared drain, with a VDD dummy at each end.

The chopper switches are mirrored about the pair's centre line, so that the two switches that
conduct in either chopper state are mirror images of each other:

| Row | Left, outer to inner | Right, inner to outer |
|---|---|---|
| N, input chopper | XMNCXP, XMNCIP | XMNCIN, XMNCXN |
| N, fold-node chopper | XMSXN, XMSFP | XMSFN, XMSXP |
| A1, input chopper | XMPCXP, XMPCIP | XMPCIN, XMPCXN |

The switch banks are mirror images as well.

## Finger sizes

| Device | W total (um) | L (um) | Drawn fingers | Reference |
|---|---|---|---|---|
| XMIP, XMIN | 320 | 0.5 | 32 x 10 um in two rows | none |
| XMLP, XMLN | 15.8 | 6 | 29 x 0.55 um | XMNL, 1 x 0.42 um |
| XMCP, XMCN | 16 | 0.5 | 2 x 8 um | none |
| XMTP, XMTN | 12.9 | 4 | 4 x 3.23 um | XMPQ, 1 x 0.84 um |
| XMPT | 168 | 2 | 21 x 8 um | XMPB, 4 x 4 um |
| XMPTL | 136 | 2 | 17 x 8 um | XMPB, 4 x 4 um |
| XMOPP, XMONP | 9.6 | 0.35 | 8 x 1.2 um | XMPGR, 1 x 2.52 um |
| XMOPN, XMONN | 6.3 | 0.35 | 3 x 2.1 um | XMNX, 1 x 2.03 um |
| XMNDC | 40 | 20 | 2 x 20 um, one at each side | none |
| XMNS | 7 | 1 | 1 x 7 um | none |
| XMNSL | 9 | 1 | 1 x 9 um | XMNR, 1 x 9 um |
| XCMP, XCMN | 29.5 | 29.5 | 3 MIM units of 29.5 um x 29.5 um | none |
| switches | 1 to 24 | 0.15 | one finger each | none |

## Traps

- The kit's generator rounds a finger's width to 10 nm. The loads' 0.545 um fingers come out at
  0.55 um (0.9 % wide, inside LVS's 1 %), and the top sources' 3.225 um fingers at 3.23 um.
- XMNDC's 20 um fingers are too tall for the row taps alone (LU.2), so p-tap columns stand on both
  sides of each finger.
- The 24 um fingers of the PMOS input chopper need an n-tap above them as well as below (LU.3), so
  an n-tap closes row A1 before the p-substrate of row C.
- The cascode islands have a drain strip each, so xn and xp carry twice the drain area that the
  schematic's shared-drain pair gives (4.64 um² against 2.32 um²).
- `benches/loop1.sp` read the drain headroom and the pair's noise from `@m.xdut.xmln...` and
  `onoise.m.xdut.xmin...`, and an extracted cell renames its devices, so the bench failed with "no
  such device or model name". The bench now holds copies of the loads, cascodes, top sources and
  pair at the cell's node voltages (fixed sources, so no noise reaches them). It reads the headroom
  from the copies, and the pair's noise from each copy's drain noise times the gain from its fold
  node to the output. On the schematic at tt it gives the same figures as before (headroom
  167.6 mV, pair 7.78 nV/rtHz, excess 3.248, pm_diff 72.97 deg).

## What limits the phase margin

The first drawing had the switches in one block at the centre and the level-shift capacitors in
the middle of the columns. It passed DRC, LVS and PEX, but loop1 gave 42.6 deg at tt in the holding
state, against 73.0 deg on the schematic. The crossover rose from 21 to 24 MHz. Hand runs of
signoff's tt deck (ngspice in the run's folder with signoff's start-up file, only the extracted
cell's wiring capacitors edited) showed that the loss is wiring capacitance, mostly on xn, xp, the
four output gates and the level-shift refresh nets (tpn to bnp). In the holding state the refresh
capacitors join xn and the gates, so their nets load them too.

| Extracted OTA1 in the tt deck, first drawing | pm_diff hold / int (deg) |
|---|---|
| as extracted | 42.6 / 54.6 |
| no wiring capacitance | 72.3 / 80.6 |
| only the capacitance to VDD and VSS | 57.8 / 72.0 |
| only the couplings between signal nets | 57.7 / 71.2 |
| without the wiring on xn and xp | 54.7 / 73.1 |
| without the wiring on gpn, gnn, gpp and gnp | 52.3 / 71.1 |
| without the wiring on the refresh nets | 50.2 / 57.8 |
| no wiring but 8.5 fF on each gate (the CB bottom plates) | 67.9 / 77.1 |

The present drawing keeps these nets short. The cascodes, NMOS outputs, switch banks, top sources
and PMOS outputs sit in three adjacent rows. Each bank is at the side next to its capacitors, and
xn and xp each make one run from the centre to their side. With two CM units that gave 52.3 deg
at tt. The capacitance left on the sensitive nets of the N side is in the table, without the
couplings from xn to the gates, which lie in parallel with CB and change nothing (removing them
moves pm_diff by 0.03 deg). The third CM unit and XMNSL leave every figure of the table unchanged.

| Net | Wiring capacitance (fF) | Largest parts |
|---|---|---|
| xn | 33.1 | 10.8 to VSS, 2.5 to VDD, 2.4 to VCM |
| gpn | 15.4 | 8.4 to VSS, mostly CBPN's bottom plate |
| gnn | 18.0 | 9.9 to VSS, mostly CBNN's bottom plate |
| tpn, tnn | 15.8, 17.9 | 6.3 and 7.4 to their bottom plates |
| bpn, bnn | 13.9, 17.1 | |

Each femtofarad on these nets costs about 0.25 deg of pm_diff in the holding state. Scaling all of
their wiring capacitance, bottom plates included, in the deck of the drawing with two CM units gives:

| Two CM units in the deck | tt, hold / int (deg) | ss_hot, hold / int (deg) |
|---|---|---|
| as extracted | 52.3 / 64.2 | 46.3 / 57.6 |
| sensitive nets' capacitance x 0.5 | 63.0 / 74.4 | |
| sensitive nets' capacitance x 0.3 | 67.2 / 77.2 | 60.8 / 71.7 |
| no wiring but the CB and CR bottom plates | | 60.9 / 72.0 |

At ss_hot the bottom plates of the level-shift capacitors alone took loop1 from 68.9 deg (schematic)
to 60.9 deg, so a drawing could meet 60 deg there only with almost no wire on seven nets per side.
The schematic's Miller capacitors were therefore raised from two to three units (MF=3), which
lowers the crossover, and the drawing adds the third unit where it puts no wire on those nets.

## Checks

`signoff run signoff/alcyra_core.toml -j 3` on the working tree, with `xschem/ota1.sch` at three
CM units per side and XMNSL under a 7 um XMNS, passes DRC (KLayout and Magic's full rules), LVS
(82 MOSFETs and 14 capacitors on 50 nets, 14 ports) and PEX (2,955 fF of wiring) for ota1. It
meets core_pm_diff1 and catches the planted fault on dac_array, so the run ends SIGNOFF PASS. The
extracted netlist holds 289 MOSFETs (20 of them dummies with every terminal on one net) and 18 MIM
units.

The wiring grew by 214 fF. The new units add 79.5 fF between sp and OUTP (and between sn and OUTN),
in parallel with CM, and 18.5 fF from OUTP and from OUTN to VSS. The vref track adds 8.7 fF to
vref, and nsl carries 3.1 fF. The sensitive nets keep their capacitance to within 0.01 fF.

The same run gives loop1 on the extracted OTA1 and the bias schematic:

| Corner | pm_diff hold / int (deg) | pm_cm hold / int (deg) | idd_ua | headroom_mv |
|---|---|---|---|---|
| tt | 70.9 / 79.8 | 76.7 / 78.3 | 98.7 | 169.1 |
| ss_cold | 73.4 / 81.0 | 78.4 / 80.2 | 79.1 | 181.9 |
| ss_hot | 65.1 / 75.6 | 73.8 / 76.6 | 97.6 | 154.6 |
| ff_hot | 70.0 / 79.4 | 76.7 / 78.0 | 114.7 | 157.9 |

The holding state at ss_hot sets the worst margin, 65.1 deg at a crossover of 12.4 MHz (14.9 MHz at
tt), so core_pm_diff1 (at least 60 deg) is met with 5 deg to spare.

Before the Miller capacitors grew, the cell with two CM units and a 3.8 um XMNS to VSS measured
200.7 um by 156.6 um (31,438 um²) and passed DRC, LVS (81 MOSFETs and 14 capacitors on 49 nets)
and PEX (2,741 fF). Loop1 then gave a pm_diff of 52.3 / 56.1 / 46.3 / 50.1 deg in the holding state
and 64.2 / 68.2 / 57.6 / 61.8 deg in the integrating state at tt / ss_cold / ss_hot / ff_hot, so the
row was missed at every corner and the run ended SIGNOFF OPEN.

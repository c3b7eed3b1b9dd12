# OTA2 with a folded, chopped first stage

OTA2 is still a two-stage, Miller-compensated, fully differential OTA with a class-AB output
stage and switched-capacitor CMFB, but its PMOS pair is now folded into the NMOS loads. The pair
drains and the load drains meet at the fold nodes fn and fp, a chopper carries the fold current to
the cascode sources sn and sp, and NMOS cascodes under long PMOS top sources form the high-impedance
nodes xn and xp. Both output gates are driven from xn and xp through switched-capacitor level
shifts, so xn and xp sit at vref (0.90 V at tt) instead of at the gate voltage of the output NMOS.
The Miller capacitors still return to the cascode sources. The common mode is sensed by CS and CR
as before, but vcmfb now drives a PMOS error pair whose cross-coupled diode load sets the gates of
a short common-mode load beside each long fixed load.

This note is the first cut of that stage and the fourth recorded attempt at settle2, after the
first-cut OTAs (ota-03, ota-04), current-buffer compensation (ota-05) and the cascode bias (ota-06).

## Operation

| Port | Use |
|---|---|
| INP, INN | virtual grounds, through the input chopper to the pair gates gp1 and gn1 |
| OUTP, OUTN | outputs |
| VCM | output common-mode reference and reference of the error pair |
| IBIAS | 4 uA sink from the bias cell into the diode MPB |
| PH, PHB | holding phase (p1 in the channel): CR joins CS, the refresh capacitors join the level shifts |
| PI, PIB | integrating phase (p2): CR is emptied at VCM, the refresh capacitors are charged to vref - gr and vref - vx |
| CH, CHB | chopper state, held at DC in loop2 |
| VDD, VSS | supplies |

The input chopper (MSIA to MSID, 4 um NMOS) swaps the pair gates. The second chopper (MSFA to
MSFD, 2 um NMOS) sits between the fold nodes and the cascode sources, so the pair current and the
load current both pass it and xn and xp are never switched. The two level shifts of each side
share one refresh top plate (ran, rap). CBN and CBP lift xn to the output PMOS gate, CDN and CDP
drop it to the output NMOS gate, so the class-AB idle current is set by the replicas MPRD and MNR1
when xn equals vref.

The error pair MPE1 and MPE2 compares vcmfb with VCM. Its loads are diodes (MNCD, MNCE, 3 units of
W = 0.5 um, L = 0.25 um) in parallel with cross-coupled devices (MNXD, MNXE, 2 units), which raise
the gain from vcmfb to vlc five times while vlc stays a replica of the common-mode loads MLCN and
MLCP (12 units) at balance. A high output common mode starves MNCD, the common-mode loads take less
current, xn rises and the outputs fall.

Every bias branch but the cascode bias is a diode-connected replica of a device of the stage. Each
takes 1.2 to 1.3 uA from a 2 um PMOS mirror of MPB, a little above the 1 uA aimed at.

| Branch | Replica of | Sets |
|---|---|---|
| MPR, MNREF (W = 0.5, L = 5) | one finger of the fixed loads | vref, the fixed-load gates and the level of xn and xp |
| MPZ, MNR1 | output NMOS at its idle density | vx |
| MNRP, MPRD | output PMOS at its idle density | gr |
| MNTB, MPTB (W = 1, L = 4) | the top sources at 1/14 of their width | vtop |
| MPCS, MNCS (W = 0.42, L = 16) | none, a long diode | vcas, fold nodes 0.18 V above the loads' Vdsat at tt |

vcas and vtop carry 1 pF MOS capacitors (MNCB, MPTC). Without them both gates follow the common-mode
swing of the fold nodes and of xn through the gate capacitances, and the common-mode loop lagged
the differential loop by 15 degrees at 10 MHz.

## Device table

Operating point of the frozen integrating state of loop2 at tt, one side where the stage is
symmetric.

| Device | Type | W / L (um) | Current (uA) | V_DS - V_DSAT (mV) |
|---|---|---|---|---|
| MIN, MIP | pfet_01v8_lvt | 336 / 0.35, 28 fingers | 15.1 | 333 |
| MPT | pfet_01v8_lvt | 56 / 1, 14 fingers | 30.3 | 790 |
| MLN, MLP | nfet_01v8 | 8 / 5, 16 fingers | 20.0 | 179 |
| MLCN, MLCP | nfet_01v8 | 6 / 0.25, 12 fingers | 11.3 | 413 |
| MCN, MCP | nfet_01v8 | 20 / 0.5, 5 fingers | 16.2 | 350 |
| MPTN, MPTP | pfet_01v8_lvt | 14 / 4 | 16.2 | 523 |
| MONP, MOPP | pfet_01v8_lvt | 30 / 0.5, 8 fingers | 5.8 | |
| MONN, MOPN | nfet_01v8_lvt | 20 / 0.5, 5 fingers | 5.8 | |
| MPET | pfet_01v8_lvt | 20 / 1, 5 fingers | 9.9 | |
| MPE1, MPE2 | pfet_01v8_lvt | 8 / 0.5, 2 fingers | 5.0 | |
| MNCD + MNXD | nfet_01v8 | 1.5 + 1 / 0.25 | 3.1 + 1.9 | |
| CMN, CMP | cap_mim_m3_1 | 23.3 x 23.3, MF = 3 | 3.27 pF | |
| CBN, CBP, CDN, CDP | cap_mim_m3_1 | 15.7 x 15.7 | 0.5 pF | |

## Figures

`signoff sim signoff/alcyra.toml loop2 --corner tt,ss_cold,ss_hot,ff_hot --schematic -j 2`.
Margins and crossovers are integrating / holding state. The common-mode error is the mean output
common mode over the last two cycles of the settled transient minus VCM. headroom_mv is the least
V_DS - V_DSAT of the fixed and common-mode loads, the cascodes and the top sources in either frozen
state.

| Corner | pm_diff (deg) | fc_diff (MHz) | pm_cm (deg) | fc_cm (MHz) | CM error (mV) | headroom_mv | idd_ua | gain_db |
|---|---|---|---|---|---|---|---|---|
| tt | 75.2 / 70.8 | 13.7 / 15.6 | 66.2 / 66.7 | 13.0 / 13.3 | -1.5 | 179 | 94.5 | 86.5 |
| ss_cold | 76.7 / 72.4 | 12.5 / 14.1 | 70.6 / 71.1 | 10.2 / 10.4 | -5.4 | 148 | 82.7 | 86.6 |
| ss_hot | 73.6 / 69.2 | 10.4 / 11.9 | 63.5 / 64.0 | 10.6 / 10.9 | +3.0 | 182 | 89.4 | 81.7 |
| ff_hot | 73.1 / 68.7 | 14.5 / 16.6 | 62.4 / 62.9 | 15.0 / 15.5 | -3.2 | 203 | 103.1 | 82.8 |

settle2 depends on the OTA1 and OTA3 around OTA2, and both were being redesigned while this cut
was made. The table gives integrating / holding window in ns. "HEAD" runs use the OTA1 and OTA3
schematics of commit cacee6f, "07:31" the netlists of OTA1 and OTA3 built at that time, both in
copies of the settle2 deck run by hand as signoff writes it. The signoff rows are
`signoff sim signoff/alcyra.toml settle2 --corner tt,ss_cold,ss_hot,ff_hot --schematic -j 2`
with the netlists of about 07:29, and again with those of 07:55 (tt first, the other corners
right after).

| Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| old OTA2, HEAD neighbours | 98.5 / 75.1 | 127.2 / 72.5 | 108.7 / 81.1 | 76.2 / 61.7 |
| this OTA2, HEAD neighbours | 83.0 / 64.3 | 110.6 / 73.7 | 85.7 / 96.6 | 89.3 / 69.4 |
| old OTA2, 07:31 neighbours | 103.5 / 75.0 | | | |
| this OTA2, 07:31 neighbours | 91.1 / 80.0 | | | |
| this OTA2, signoff, 07:29 neighbours | 126.2 / 126.8 | 112.8 / 83.6 | 122.5 / 99.2 | 180.9 / 168.5 |
| this OTA2, signoff, 07:55 neighbours | 91.2 / 80.0 | 101.9 / 82.8 | 138.8 / 110.0 | 102.1 / 96.0 |

With the HEAD neighbours the worse window is 12 to 17 ns shorter than the old stage's at tt,
ss_cold and ss_hot, and 13 ns longer at ff_hot. At ss_cold the integrating window is a clean
exponential of 12.7 ns, the closed-loop bandwidth. At ff_hot and in the holding window at ss_hot
the output pole pair still rings with a period near 20 ns, so the cascodes need more damping at the
hot corners. The signoff run, made a few minutes
earlier with other intermediate netlists of OTA1 and OTA3, rang near 27 MHz in both windows. Those
netlists were rebuilt before the ring could be traced, so settle2 must be rerun once OTA1 and OTA3
are committed.

With the Miller capacitors at their default multiplier (MF = 1 in place of 3, a copy of the
schematic under /tmp, loop2 by hand) pm_cm falls to 31.4 degrees at tt and 38.6 degrees at ss_cold,
the corner with the most common-mode margin, and pm_diff to 40.8 and 43.3 degrees, so pm_cm2 still
catches that fault. The planted patch no longer applies, because the capacitor lines
moved and changed size.

## Noise at 1 MHz

loop2 now runs `noise v(outp,outn) vbrkp dec 10 1e6 1e6 1` in its frozen integrating state, with
the sense capacitors back in the cell, and writes the device spectra to loop2_noise.int. The table
is the white part (total minus the 1overf term) of each device's contribution to the differential
output at tt. The chopper is static in this run, so the flicker column is what chopping removes.

| Device | White (nV/rtHz) | Share of white | Flicker (nV/rtHz) |
|---|---|---|---|
| MLCN, MLCP (each) | 8.61 | 20.3 % | 26.1 |
| MLN, MLP (each) | 6.79 | 12.6 % | 3.89 |
| MIN, MIP (each) | 5.98 | 9.8 % | 1.53 |
| MPTN, MPTP (each) | 4.29 | 5.1 % | 0.65 |
| MSIA, MSIB (each) | 2.53 | 1.8 % | 0 |
| MCN, MCP (each) | 1.13 | 0.4 % | 1.87 |
| everything else | | below 0.1 % | |

The OTA makes 19.1 nV/rtHz of white noise at the output, of which the pair makes 8.45 nV/rtHz, so
the stage's white noise power is 5.1 times its pair's (4.95 at ff_hot). The requirement of twice
the pair is not met. The short common-mode loads alone make 41 % of it, and their flicker corner
lies above 1 MHz, which matters once the chopper folds the band around fs/2 into the baseband.

## What limited the circuit

Three limits followed one another.

- **Power of the fold.** The loads carry the pair current plus the top-source current, so every
  microampere in the cascodes is paid twice. The first fold (variant 1 below) drew 123 uA. Cut to
  the 95 uA budget with 6 uA top sources (variant 2), the differential loop kept only 10 degrees
  in the holding state.
- **Damping of the output pole pair.** With current-buffer compensation the non-dominant poles form
  a pair near sqrt(gm2 gm_cas / (C_x C_L)) whose damping scales with gm_cas / Cm. Unless the
  cascodes carry as much transconductance as the pair, the pair rings near 35 to 50 MHz, which
  settle2 showed as a ring of that period decaying 2.5 times per cycle in both windows. More
  cascode current damps it, and a short output PMOS (L = 0.5 um, a quarter of the gate area)
  raises it.
- **Speed against noise in the common-mode loop.** The common-mode transconductance at the fold
  nodes is the gain of the error stage times the transconductance of the common-mode loads. The
  gain is limited by the pole at vlc, whose capacitance is the gates of the common-mode loads, and
  a load fast enough for a 13 to 15 MHz crossover (L = 0.25 um, weak inversion) is the stage's
  largest noise source.

## Variants tried

Loop figures come from hand runs of the loop2 deck of this note (the signoff header at the corner,
the bias cell and the trial netlist, ngspice with the `.spiceinit` that signoff writes, in
/tmp/ota2-runs/VARIANT/CORNER.loop2dbg), at tt unless noted. settle2 figures are integrating /
holding window from copies of the settle2 deck run the same way. The neighbours matter. "06:46"
means the in-progress OTA1 and OTA3 netlists of that time, "HEAD" the OTA1 and OTA3 schematics of
commit cacee6f. The old OTA2 gave 98.5 / 75.1 ns with the HEAD neighbours.

| # | Variant | idd_ua | pm_diff | fc_diff (MHz) | pm_cm | fc_cm (MHz) | CM error (mV) | settle2 (ns) |
|---|---|---|---|---|---|---|---|---|
| 1 | fold, 10 uA top sources, 47 uA tail, 8 uA error tail on a split load | 123.4 | 74.5 / 67.8 | 16.4 / 19.6 | 81.4 | 2.0 | +178 | |
| 2 | cut to budget: 6 uA top sources, 42 uA tail | 87.6 | 32.9 / 10.1 | 23.2 / 28.2 | 82.6 | 2.9 | +0.8 | |
| 3 | pair W halved | 91.2 | 48.6 / 23.0 | 19.9 / 26.1 | 8.5 | 17.0 | -2.6 | |
| 4 | 9 uA top sources, 38 uA tail, cross-coupled error load | 94.1 | 73.3 / 65.6 | 13.7 / 16.8 | 64.3 | 8.8 | -10.0 | |
| 9 | error pair at L = 0.5 um, 12 uA error tail | 93.9 | 77.5 / 73.6 | 10.7 / 12.4 | 51.8 | 11.2 | -2.3 | |
| 11 | 9 with 1 pF on vcas and vtop | 93.9 | 77.5 / 73.6 | 10.7 / 12.4 | 75.5 | 7.9 | -2.3 | |
| 13 | 11 with 3:2 cross-coupling | 93.9 | 77.5 / 73.6 | 10.7 / 12.4 | 56.7 | 14.6 | -0.2 | 210.3 / 155.7 (06:46) |
| 19 | 13 with the output PMOS at W = 30, L = 0.5 | 96.1 | 84.3 / 81.4 | 10.1 / 11.4 | 69.0 | 13.1 | -0.2 | |
| 20 | 19 with Cm = 3.27 pF | 96.1 | 77.8 / 73.3 | 15.6 / 17.8 | 73.5 | 11.6 | -2.3 | |
| 23 | 20 with common-mode loads at L = 0.25 um | 94.3 | 76.4 / 71.6 | 15.6 / 17.8 | 63.1 | 17.4 | -3.5 | 121.4 / 127.6 (06:46) |
| 24 | 23 with an 8 um error pair | 94.2 | 76.4 / 71.6 | 15.6 / 17.8 | 66.7 | 15.3 | -1.1 | 94.3 / 100.6 (HEAD) |
| 25 | 24 with 0.3 pF from xn to the output | | | | | | | 284.7 / 188.5 (HEAD) |
| 27 | 24 with Cm = 2.45 pF | 94.2 | 68.3 / 61.5 | 20.8 / 23.7 | 56.4 | 20.0 | -1.1 | 85.4 / 110.8 (HEAD) |
| 26 | 24 with 16 uA top sources and a 28 uA tail | 99.0 | 80.2 / 76.5 | 13.0 / 14.7 | 69.6 | 14.5 | -9.9 | 92.5 / 64.9 (HEAD) |
| 28 | 26 within budget: 6.7 uA idle, 10 uA error tail, vcas diode L = 16 | 94.1 | 78.1 / 74.2 | 12.8 / 14.4 | 66.1 | 14.1 | -2.5 | 87.3 / 69.1 (HEAD) |
| 32 | 28 with a 30 uA tail and an 8 uA error tail | 93.1 | 75.8 / 71.5 | 13.7 / 15.6 | 67.8 | 11.7 | +0.1 | 82.7 / 59.3 (HEAD) |
| 37 | 32 with a 10 uA error tail, 12 common-mode units | 94.6 | 75.2 / 70.8 | 13.7 / 15.6 | 66.1 | 12.9 | +1.4 | 83.0 / 64.4 (HEAD) |
| 38 | 37 with the fixed loads in 0.5 um fingers (kept) | 94.5 | 75.2 / 70.8 | 13.7 / 15.6 | 66.2 | 13.0 | -1.5 | 83.0 / 64.3 (HEAD) |
| 42 | 38 with 19.7 uA top sources and a 26 uA tail | 94.9 | 77.9 / 74.3 | 11.8 / 13.3 | 66.8 | 12.7 | +2.3 | 91.3 / 59.4 (HEAD), 77.9 / 63.3 at ff_hot |
| 43 | 38 with 0.15 pF from xn and xp to ground | | 59.4 / 53.5 at ff_hot | | 48.3 at ff_hot | | | |

Variant 1 drew 123 uA and its common-mode loop crossed at 2 MHz, because the error pair ran
saturated. The fixed load took more current than the pair and top sources left for it. Variant 2
shows the first limit. Variant 3 shows that the fold capacitance of the pair matters but is not
the main term. Variants 9 to 13 located the common-mode phase loss. The cascode and top-source
gates followed the fold nodes, which the bypass capacitors fixed. The loss that remains grows with
the cross-coupling and with the size of the common-mode loads (variants 13 and 23), which points at
the pole at vlc. Variants 19 and 20 bought the differential margin that allowed Cm = 3.27 pF. A direct
Miller capacitor (25) and a smaller Cm (27) made settling worse. Variant 26 showed that the ring
of the holding window is the output pole pair (64.9 ns once the cascodes carry 16 uA), and
variants 28 to 38 brought that back within 95 uA.

Each settle2 attempt on the new first stage, integrating / holding window at tt:

| Variant | settle2 (ns) | Cause of the slow part | Fix that followed |
|---|---|---|---|
| 13 (06:46) | 210.3 / 155.7 | output pole pair rings, Cm = 4.9 pF and 11.5 uA cascodes | short output PMOS, Cm = 3.27 pF |
| 23 (06:46) | 121.4 / 127.6 | ring of 25 to 30 ns period in both windows, decaying 2.5 times per cycle | more damping: cascode current |
| 24 (HEAD) | 94.3 / 100.6 | the same ring, in the holding window | as above |
| 25 (HEAD) | 284.7 / 188.5 | right-half-plane zero of the direct Miller capacitor | dropped |
| 27 (HEAD) | 85.4 / 110.8 | less margin, the holding ring grows | dropped |
| 26 (HEAD) | 92.5 / 64.9 | integrating tail of 11 ns, the closed-loop bandwidth | more tail current |
| 28 (HEAD) | 87.3 / 69.1 | the same tail | tail from 28 to 30 uA |
| 32 (HEAD) | 82.7 / 59.3 | a 0.2 mV component of 13 ns after 60 ns | none found within the power row |
| 38 (HEAD) | 83.0 / 64.3 | as 32, and at ff_hot (89.3 / 69.4) the output pole pair rings with a 20 ns period | more cascode current |
| 42 (HEAD) | 91.3 / 59.4, 77.9 / 63.3 at ff_hot | the ring is gone at ff_hot, but the smaller tail lengthens the integrating tail at tt | not kept, ss_cold would be slower still |

The common-mode error depends on how the fixed loads track the pair and top sources across
corners. With the fixed loads drawn as single wide devices against a 0.5 um replica finger
(variant 37) it was +11.6, +8.9, +1.4 and -8.1 mV at ss_cold, ss_hot, tt and ff_hot. Drawing them
in 0.5 um fingers like MNREF (variant 38) gives -5.4, +3.0, -1.5 and -3.2 mV. Moving the PMOS
mirrors to L = 2 um made it worse (-14.2 mV at ff_hot).

## Why Cm is 3.27 pF

Cm was 4.9 pF. With 4.9 pF the stage crossed at 10 to 11 MHz within the power row (variant 19),
a little over half of what the old stage reached, because the fold spends a third of the supply
current in the cascode branch. At 3.27 pF it crosses at 13.7 / 15.6 MHz with 68 degrees or more at
every corner. The noise budget was set by Cm for a stage that made about six times its pair's
white noise. The white noise per Cm of the new stage is not yet lower (5.1 times its pair at tt),
so the noise bench must confirm this change before it is kept. Cm = 2.45 pF (variant 27) cost 10
degrees and settled no faster.

## What remains

The loop rows pm_diff2 and pm_cm2 are met at every corner with at least 2.4 degrees to spare, the
output common mode stays within 5.4 mV of VCM, every load, cascode and top source keeps at least
148 mV above its V_DSAT, and the supply current at tt is 94.5 uA against 95 uA. These remain:

| Item | Now | Target | Lever |
|---|---|---|---|
| settle2 | see the settling table | 80 ns | The integrating window at ss_cold is a clean exponential of 12.7 ns, so it needs gm1 / Cm. A tail boost above 50 mV of input (not built) would shorten the slew that starts it. |
| white noise at 1 MHz | 5.1 times the pair's power | twice | The common-mode loads (41 %) need a lower gm at the same speed of vlc, and the fixed loads and top sources carry twice the pair's current. A gain-boosted cascode would let the top sources drop to a few uA. |
| common-mode crossover | 10.2 to 15.5 MHz | 15 MHz | More error-pair current, which the power row does not allow now. The bias branches (about 10 uA with MPB) are the reserve once a shared bias generator takes them. |
| xn and xp | 0.90 to 0.94 V | near 0.7 V | They sit at vref, the gate voltage of the load replica. The cascodes keep 350 mV above V_DSAT at tt, so a lower level is not needed for headroom. |
| DC gain | 86.5 dB at tt | | It was 97 dB. The fixed and common-mode loads at the fold limit it, and scripts/model_bench.py reads the new value. |

Cm at 3.27 pF changes the noise that the channel's noise bench sees, and the planted fault
tests/faults/ota2_miller_cap_default_multiplier.patch must be rewritten for the new capacitor
lines (CMN and CMP, W = L = 23.3, MF = 3).

# Folded first stage of OTA3

OTA3 keeps its PMOS input pair, current-buffer compensation and class-AB output stage, but the
pair is now folded into the sources of the NMOS cascodes. The pair drains, the load drains and the
Miller capacitors meet at sn and sp, a long PMOS current source tops each of xn and xp, and both
output gates are driven from xn and xp through switched-capacitor level shifts. xn and xp therefore
sit at VCM (0.8 V) instead of at the gate voltage of the output NMOS, and every load and cascode
keeps its saturation margin at every corner. This is the first cut of the redesign. It meets the
phase-margin rows at every corner, the supply current and the headroom, and it misses the noise,
the settling row, the common-mode crossover and the output common mode at ff_hot, as the tables
below show.

## Circuit

The input pair (MIN, MIP) runs in weak inversion at 8.8 uA per side from a 17.6 uA tail. Its
current and that of the top sources MTN and MTP (7.8 uA each) flow through the cascodes MCN and MCP
into the loads MLN and MLP. The two loads share their source node ls, and a single short device
MK below them carries the 33 uA of both. MK is the common-mode device. Its own noise and that of
its gate divide equally between the two sides, so they reach the output as common mode only.

The common mode of the outputs is sensed by CS onto vcmfb. CR is recharged to VCM - vref while
the OTA integrates and joins the outputs while it holds, so vcmfb settles at vref when the output
common mode equals VCM. The PMOS pair MPE1 and MPE2 compares vcmfb with vref, and the diode MND1
in the drain of MPE1 sets the gate of MK. A rising output common mode lowers the current of MPE1,
so MK and the loads sink less, xn and xp rise and the outputs fall. The error tail has two parts.
MPE mirrors IBIAS as the input tail does, and MPEB mirrors vtop as the top sources do, so the error
pair balances with MK at the current that the tail and the top sources need at every corner.

Each output gate hangs from xn or xp on its own capacitor (CBN, CBP for the PMOS, CHN, CHP for the
NMOS). The refresh capacitors CBR and CHR are recharged to VCM - gr and VCM - vref while the OTA
integrates and join the level shifts while it holds, as CR does for the CMFB. gr and vref are
diode replicas of the output PMOS and NMOS, so the idle current is set by the replica ratio once
xn and xp sit at VCM.

| Port | OTA3 in the channel | Use |
|---|---|---|
| PH, PHB | p2, p2b | CR, CBR and CHR joined to the output stage |
| PI, PIB | p1, p1b | CR, CBR and CHR recharged from VCM, vref and gr |
| IBIAS | 4 uA sink of the bias cell | diode MPB, the only input of every bias branch |

Every bias branch is a plain diode at about 1.1 uA fed from a mirror of MPB, so it can later move
into a shared bias generator. vlg (MNLG, nfet_01v8 W/L = 0.42/10, overdrive near 0.5 V) sets the
load gates and puts ls about 0.24 V above ground. vcas (MNCS, 0.42/20) puts sn about 0.33 V above
ls. vtop (MPTD, pfet_01v8 0.42/2) is a replica of one finger of the top sources. vsr (MNSR,
nfet_01v8 4/4 in weak inversion) feeds the sinks of vtop and gr with little dependence on their
drain voltage. vref (MNR1) and gr (MPRD) are the output replicas. vlg, vcas, vtop and vref carry
1 pF each, because the common-mode swing of sn, sp, xn and xp otherwise moves them through the
large cascode and load devices and adds a pole to the common-mode loop.

Operating point at tt, frozen integrating state of loop3:

| Device | Model | W / L / nf (um) | Current | gm | Vds - Vdsat |
|---|---|---|---|---|---|
| MIN, MIP | pfet_01v8_lvt | 384 / 1 / 48 | 8.80 uA | 163 uS | 428 mV |
| MPT (tail) | pfet_01v8_lvt | 36 / 1.05 / 9 | 17.6 uA | 197 uS | 615 mV |
| MCN, MCP | nfet_01v8 | 20 / 0.5 / 4 | 7.77 uA | 169 uS | 195 mV |
| MTN, MTP | pfet_01v8 | 2.947 / 2 / 7 | 7.77 uA | 38 uS | 633 mV |
| MLN, MLP | nfet_01v8 | 7.56 / 2 / 14 | 16.6 uA | 160 uS | 129 mV |
| MK | nfet_01v8 | 14.4 / 0.3 / 12 | 33.1 uA | 560 uS | 158 mV |
| MONP, MOPP | pfet_01v8_lvt | 14 / 0.35 / 5 | 7.41 uA | 98 uS | 932 mV |
| MONN, MOPN | nfet_01v8_lvt | 10 / 0.25 / 5 | 7.41 uA | 161 uS | 740 mV |
| MPE1, MPE2 | pfet_01v8_lvt | 16 / 1 / 4 | 3.21, 2.94 uA | 49, 45 uS | 353 mV |
| MND1, MND2 | nfet_01v8 | 1.2 / 0.3 / 1 | 3.21, 2.94 uA | 53, 50 uS | 627 mV |
| MPE, MPEB (error tail) | lvt 7.2 / 1.05 / 1, pfet 1.263 / 2 / 3 | | 2.85, 3.30 uA | | |
| MPB | pfet_01v8_lvt | 8 / 1 / 2 | 4.07 uA | | |
| MNLG, MNCS, MPTD, MNSR, MNR1, MPRD | diodes of the bias branches | see above | 1.06 to 1.18 uA each | | |

The Miller capacitors CMN and CMP keep their 1.83 pF. CBN and CBP are 0.5 pF, CHN and CHP
0.25 pF, CS 0.25 pF and CR, CBR and CHR 0.1 pF each.

## Results

`signoff sim signoff/alcyra.toml loop3 --corner C --schematic` on the schematic of this note.
Margins and crossovers are integrating / holding. cm_error_mv is the larger output common-mode
error of the two phases in the settled transient, and headroom_mv the smallest Vds - Vdsat of the
loads, MK, the cascodes and the top sources in the frozen operating points.

| Corner | idd_ua | pm_diff | fc_diff | pm_cm | fc_cm | cm_error_mv | headroom_mv | gain_db |
|---|---|---|---|---|---|---|---|---|
| tt | 64.7 | 79.3 / 71.5 | 11.8 / 13.8 MHz | 69.8 / 69.9 | 8.9 MHz | 6.2 | 129 | 85.4 |
| ss_cold | 57.2 | 82.7 / 74.9 | 10.4 / 12.2 MHz | 71.2 / 71.0 | 8.7 MHz | 5.3 | 112 | 84.3 |
| ss_hot | 60.0 | 74.4 / 65.8 | 9.4 / 11.1 MHz | 65.0 / 65.1 | 7.5 MHz | 9.4 | 101 | 80.3 |
| ff_hot | 73.9 | 76.8 / 69.2 | 13.6 / 15.8 MHz | 69.5 / 69.9 | 9.2 MHz | 14.9 | 129 | 84.3 |

At its worse phase the output common mode sits 6.2 mV below VCM at tt, 5.3 mV below at ss_cold,
9.4 mV above at ss_hot and 14.9 mV below at ff_hot.

Settling, `signoff sim signoff/alcyra.toml settle3 --corner C --schematic` with the other cells as
they stood in the working tree at 07:30, integrating / holding window. The post script reports each
integrating window as later than the 97 ns phase, so the row has no value yet.

| Corner | settle3 | Before the redesign |
|---|---|---|
| tt | 98.2 / 85.6 ns | 83 ns |
| ss_cold | 189.3 / 125.5 ns | 163 ns |
| ss_hot | 148.1 / 120.0 ns | 133 ns |
| ff_hot | 112.8 / 107.8 ns | 67 ns |

At ss_cold the error decays after the kick as a single exponential with a time constant of about
24 ns, and xn and xp return with it (a by-hand copy of the deck that saves the inner nodes). In the
same run the output common mode of OTA3 sits 22 mV above VCM, against 5.3 mV below in loop3, so
the channel loads the common-mode loop differently from the loop bench.

White noise at 1 MHz, frozen integrating state of loop3 at tt, `noise v(outp,outn) vbrkp dec 10 1e6
1e6 1` on a copy of the deck, per-device densities of the noise1 plot. Shares are of the output
noise power. The thermal and flicker columns split each device's own power.

| Device | Density | Share | Thermal | Flicker |
|---|---|---|---|---|
| MLN | 25.0 nV/rtHz | 41.4% | 56% | 44% |
| MLP | 25.0 nV/rtHz | 41.4% | 56% | 44% |
| MIN | 9.0 nV/rtHz | 5.4% | 98% | 2% |
| MIP | 9.0 nV/rtHz | 5.4% | 98% | 2% |
| MTN | 6.6 nV/rtHz | 2.9% | 88% | 12% |
| MTP | 6.6 nV/rtHz | 2.9% | 88% | 12% |
| MCN, MCP | 1.8 nV/rtHz each | 0.2% each | 38% | 62% |
| all others | 1.4 nV/rtHz | 0.1% | | |

The output carries 38.9 nV/rtHz against 12.8 nV/rtHz from the pair, 9.3 times the pair's power.
MK, the error amplifier and the bias branches contribute nothing measurable, as intended. The loads
make the rest. A single nfet_01v8 at L = 2 um and 15 uA gives 2.3 times 4kT·gm of thermal noise and
another 1.8 times of flicker at 1 MHz in the tt models (a one-device .noise deck), so a load whose
gm equals the pair's makes about four times the pair's noise on its own.

## What limited the circuit

Figures marked "by hand" come from the loop3 or settle3 deck run by `ngspice -b` on a private
netlist of the variant, with the kit header and the `.spiceinit` that signoff writes, at the named
corner. The by-hand runs before the last ones took the nominal resistor and capacitor parameters at
every corner, so they read a few degrees off the signoff figures at ss and ff.

Common-mode control came first. A short common-mode device beside each long load, driven from the
error pair's diode (first cut, loads L = 5), reached 63.6 degrees at 10.4 MHz with the output
common mode within 1 mV at tt by hand, and settle3 gave 141.7 / 120.2 ns with a ringing recovery
(signoff, tt). Its noise ruled it out. The two short devices made 95% of the output noise power
at 1 MHz, almost all of it flicker, and the output carried 33 times the pair's power, because each
device's noise is differential.

Common-mode control on the tail (a PMOS part of the tail mirrored from the error pair's diode)
keeps the noise common-mode, and reached 65.9 degrees at 7.7 MHz at tt by hand. Its output common
mode was 0.7 mV off at tt but 33.7 mV at ss_cold and 22.1 mV at ff_hot. The controlled part of the
tail sees 0.41 V of Vds at ss_cold and 1.05 V at ff_hot, because the tail follows the pair's Vgs
above the 0.5 V input common mode, while its diode stays near 0.5 to 0.7 V, and at L = 0.5 um that
moves the mirror ratio by 10 to 20%. A longer mirror (L = 1) cut the common-mode margin to 51
degrees at tt.

The shared-source loads with MK below them were kept. Their first form had the loads at L = 5 um,
and the gate-source capacitance of the loads sat on ls, where the common-mode current passes
through the loads as common-gate devices. That pole cost the common-mode loop 9 degrees at ss_hot
(45.5 degrees at L = 5, 48.9 at L = 4, 54.4 at L = 2, by hand), so the loads run at L = 2 um with an
overdrive near 0.3 V. A cascoded diode for MND1 (a load replica holding its drain at ls) matched the
mirror's Vds, but settle3 by hand at tt then showed a sustained common-mode oscillation of about
2 mV peak to peak at 133 MHz, and the settle post refused the run as unsettled. The plain diode was
kept. Its mirror ratio moves with the corner (in the variant measured for this by hand, MK drawn
at 16 times MND1 read 13.8 at tt, 15.8 at ss_hot and 12.8 at ff_hot), and that is most of the
spread of the output common mode. Feeding part of the error tail from vtop (MPEB) made the ratio
that the balance needs constant within 2.5% across the corners, and a weak-inversion sink
reference (MNSR) cut the rise of the top-source current at ff_hot from 25% to 9% over tt.

The differential margin is set by the second pole, which depends on the cascode current (the
top sources), the output transconductance and the capacitance on xn. By hand at tt, 2.1 uA more in
each top source gave 5.3 degrees, 1.7 uA more idle current in each output 3.9 degrees, and 3.9 uA
less tail 5.4 degrees. Shortening the output devices at constant W/L (the PMOS from L = 1 to
0.35 um, the NMOS from 0.5 to 0.25 um) cut the gate load on xn and gave about 19 and 8 degrees in
steps. ss_hot is the worst corner, because the lower supply and the lower mobility take a fifth of
the idle current of the short output devices (6.0 against 7.4 uA) and 29% of the NMOS gm.
Within 66 uA the final cut spends the current on the top sources and the output idle and runs the
tail at 17.6 uA, so the differential loop crosses at 11.8 / 13.8 MHz at tt against 17.4 / 20.1 MHz
before.

The headroom stack below xn is ls (0.24 V), the loads (Vdsat about 0.2 V) and the cascodes. Loads
at a higher overdrive for a lower gm (L = 4, W = 5.4 um, by hand) left 17 mV of room at tt,
because xn is held at VCM.

## Settle row attempts

| Attempt | settle3 at tt | Cause | Fix tried |
|---|---|---|---|
| Short common-mode device per side, loads L = 5 (signoff) | 141.7 / 120.2 ns | the second stage rang after the kick, differential margin 58 degrees | output devices shortened, top current raised |
| Shared-source loads, cascoded MND1 (by hand) | no value, phase not settled | 133 MHz common-mode oscillation in the cascoded diode | plain diode |
| Shared-source loads, plain diode, tail 17.6 uA (by hand) | 93.1 / 78.5 ns | linear tail of a 12 to 14 MHz loop | none within the current limit |
| Final cut (signoff) | 98.2 / 85.6 ns | a ring near 25 MHz after the kick, other cells as of 07:30 | see below |
| Final cut at ss_cold (signoff) | 189.3 / 125.5 ns | a 24 ns exponential recovery of xn and xp | none yet |

In the final run the kick reaches 144 mV at 10 ns and is back to 31 mV at 20 ns. The error then
rings by 2 to 3 mV between 30 and 60 ns with a period near 40 ns and enters the 47 uV band for the
last time at 98 ns, so the window is set by the small-signal recovery of a loop that crosses at 12
to 14 MHz, not by slew. A tail boost on large inputs (the last lever of the review) would shorten
only the first 20 ns, and none was built.

## What remains

| Item | Figure | Likely lever |
|---|---|---|
| White noise at 1 MHz | 9.3 times the pair's power | loads at a lower gm per current, which needs more room below xn (xn above VCM through its own level-shift reference, or degenerated loads), and a higher pair current against the load current |
| settle3 | 98.2 / 189.3 / 148.1 / 112.8 ns at tt / ss_cold / ss_hot / ff_hot | a higher differential crossover, which needs current in the tail and in the top sources, and the cause of the slow recovery at ss_cold |
| Common-mode crossover | 7.5 to 9.2 MHz | a faster MK gate (more error-tail current) |
| Output common mode at ff_hot | 14.9 mV | a steadier MND1 to MK ratio (a stable cascoded diode) or more error gain |
| Load length | L = 2 um | L = 4 to 6 um once the ls pole is moved |
| Bias branches | 1.06 to 1.18 uA | mirrors of MPB at W = 1.5 um |

## Second round: quiet loads and a level reference for xn

The schematic now holds the second-round circuit. The first round's loads made 83% of the output
noise, because they ran at L = 2 um with an overdrive near 0.3 V, and xn and xp sat at VCM, which
left no room for a higher overdrive. This round gives xn and xp their own level, lengthens the
loads and raises their overdrive, and spends the current that this frees on the top sources, which
set the differential margin.

### Circuit changes

- The level-shift refresh capacitors CBR and CHR are recharged from vx instead of VCM. vx is the
  gate of the diode MNX (nfet_01v8, 0.42 / 10 um) at 1.06 uA, 1.05 V at tt, so the class-AB idle
  is set by the replicas when xn and xp equal vx. This lifts xn and xp 0.25 V above VCM, which the
  loads and cascodes need below them, and still leaves the top sources 0.38 V above their Vdsat at tt.
- The loads MLN and MLP are nfet_01v8 at W = 4 um, L = 5 um (4 fingers) with an overdrive near
  0.45 V. Their gm is 68 uS at 16.2 uA (gm/Id = 4.2, against about 10 at L = 2).
- The load-gate diode MNLG is 0.42 / 20 um, so vlg (1.26 V) sits 0.22 V above the loads' own
  gate-source voltage, and that is where ls settles.
- The cascodes MCN and MCP are nfet_01v8_lvt at 8 / 0.5 um. The lower threshold leaves sn room
  below vcas, and the narrower device puts less capacitance on sn. vcas comes from MNCS
  (0.42 / 20 um) at 1.47 uA.
- The input pair is halved to 192 / 1 um (24 fingers), which halves its drain capacitance on sn.
  It still runs at gm/Id = 17.9.
- MK and its replica MND1 are at L = 0.4 um instead of 0.3 um. At L = 0.3 um the ratio of MK
  (V_DS = 0.22 V) to MND1 (V_DS = 0.66 V) moved by 5% between tt and ff_hot and put the output
  common mode 15.7 mV low at ff_hot.
- The error tail follows the current that MK must sink: MPE is 1/6 of the tail MPT in width, and
  MPEB (one 0.93 um finger) is a third of a top source (2.8 um), so the error pair balances near
  the current the loads need at every corner.
- The sinks of vtop and gr are copies of MNR1 (MNTS at 2.6 um, MNRP at 1.7 um), which saves the
  MNSR branch.

### Device table

Operating point of the frozen integrating state of loop3 at tt (by hand, `show m` in a copy of the
deck with the kit header and the `.spiceinit` that signoff writes). Room is |V_DS| - |V_DSAT|.

| Device | Model | W / L (um), fingers | Current | gm | Room |
|---|---|---|---|---|---|
| MIN, MIP | pfet_01v8_lvt | 192 / 1, 24 | 8.75 uA | 156 uS | 258 mV |
| MPT (tail) | pfet_01v8_lvt | 36 / 1.05, 9 | 17.5 uA | 196 uS | 579 mV |
| MCN, MCP | nfet_01v8_lvt | 8 / 0.5, 2 | 7.42 uA | 153 uS | 231 mV |
| MTN, MTP | pfet_01v8 | 2.8 / 2, 5 | 7.42 uA | 37 uS | 383 mV |
| MLN, MLP | nfet_01v8 | 4 / 5, 4 | 16.2 uA | 68 uS | 158 mV |
| MK | nfet_01v8 | 28.8 / 0.4, 12 | 32.3 uA | 614 uS | 147 mV |
| MONP, MOPP | pfet_01v8_lvt | 14 / 0.35, 5 | 7.63 uA | 100 uS | 925 mV |
| MONN, MOPN | nfet_01v8_lvt | 10 / 0.25, 5 | 7.63 uA | 166 uS | 745 mV |
| MPE1, MPE2 | pfet_01v8_lvt | 16 / 1, 4 | 2.60, 2.58 uA | 41 uS | 403 mV |
| MND1, MND2 | nfet_01v8 | 2.09 / 0.4, 1 | 2.60, 2.58 uA | 49 uS | 591 mV |
| MPE, MPEB (error tail) | lvt 6 / 1.05, 2; pfet 0.93 / 2, 1 | | 3.11, 2.08 uA | | |
| MPB | pfet_01v8_lvt | 8 / 1, 2 | 4.07 uA | | |
| MNLG, MNCS, MNX, MPTD, MNR1, MPRD | bias diodes | 0.42/20, 0.42/20, 0.42/10, 0.42/2, 2.35/0.25, 4.25/0.35 | 1.03, 1.47, 1.06, 1.25, 1.14, 1.13 uA | | |

Cm stays at 1.83 pF, and every other capacitor is as in the first round.

### Results

`signoff sim signoff/alcyra.toml loop3 --corner tt,ss_cold,ss_hot,ff_hot --schematic`. Margins and
crossovers are integrating / holding. cm_error_mv is the larger error of the two phases, signed
here as the output common mode minus VCM. headroom_mv is the smallest room of the loads, MK, the
cascodes and the top sources in both frozen states.

| Corner | idd_ua | pm_diff | fc_diff | pm_cm | fc_cm | Output CM - VCM | headroom_mv | gain_db |
|---|---|---|---|---|---|---|---|---|
| tt | 64.0 | 81.0 / 73.2 | 11.3 / 13.4 MHz | 63.8 / 63.9 | 8.9 MHz | +0.5 mV | 147 | 86.1 |
| ss_cold | 50.5 | 80.2 / 71.6 | 10.5 / 12.4 MHz | 64.4 / 64.3 | 8.0 MHz | -0.6 mV | 152 | 87.4 |
| ss_hot | 59.4 | 78.5 / 70.1 | 8.8 / 10.6 MHz | 61.7 / 61.6 | 7.3 MHz | +7.5 mV | 106 | 73.5 |
| ff_hot | 78.1 | 80.7 / 73.6 | 12.2 / 14.4 MHz | 63.9 / 64.2 | 9.6 MHz | -7.9 mV | 135 | 76.4 |

Settling, `signoff sim signoff/alcyra.toml settle3 --corner C --schematic` with the other cells as
they stood in the working tree at 08:15, integrating / holding window. The post script still
reports every corner but ff_hot's integrating window as later than the 97 ns phase, so the row has
no value yet. At tt the integrating step was 31 mV in this run against 47 mV in the by-hand deck,
because the other cells had changed.

| Corner | settle3 | First round | Before the redesign |
|---|---|---|---|
| tt | 105.6 / 90.7 ns | 98.2 / 85.6 ns | 83 ns |
| ss_cold | 183.2 / 131.3 ns | 189.3 / 125.5 ns | 163 ns |
| ss_hot | 142.9 / 125.8 ns | 148.1 / 120.0 ns | 133 ns |
| ff_hot | 86.5 / 99.0 ns | 112.8 / 107.8 ns | 67 ns |

At ss_cold the error falls from 34 mV at 18 ns as a single exponential with a time constant of
about 23 ns, as in the first round, so the slow corner is a linear recovery and not a slew. A
by-hand copy of the deck at ss_cold that saves the inner nodes shows xn - xp thrown 356 mV by the
kick and returning with the same 23 ns, while the output error stays near 0.14 times xn - xp. In
that run OTA3's output common mode sits 25.7 mV above VCM, against 0.6 mV below in loop3, although
vcmfb settles at the same 0.607 V in both. The offset therefore arises in the charge balance of CS
and CR under the channel's clocks (charge injection of the refresh gates, or the start from
benches/cmfb_start.inc), not in the error amplifier. The first round saw 22 mV in the same place.

White noise at 1 MHz in the frozen integrating state of loop3 at tt, `noise v(outp,outn) vbrkp dec
10 1e6 1e6 1` on a copy of the deck, per-device densities of the noise1 plot:

| Device | Density | Share | Thermal | Flicker |
|---|---|---|---|---|
| MLN | 14.4 nV/rtHz | 29.7% | 69% | 31% |
| MLP | 14.4 nV/rtHz | 29.7% | 69% | 31% |
| MIN | 9.5 nV/rtHz | 13.0% | 97% | 3% |
| MIP | 9.5 nV/rtHz | 13.0% | 97% | 3% |
| MTN | 7.0 nV/rtHz | 7.0% | 90% | 10% |
| MTP | 7.0 nV/rtHz | 7.0% | 90% | 10% |
| MCN, MCP | 1.2 nV/rtHz each | 0.2% each | 99% | 1% |
| all others | 1.4 nV/rtHz | 0.3% | | |

The output carries 26.4 nV/rtHz against 13.5 nV/rtHz from the pair, 3.8 times the pair's power
(first round 38.9 nV/rtHz and 9.3 times). Each load still makes 2.3 times the power of its pair
device, although its gm is 0.43 times the pair's. At this overdrive the load's thermal noise
current comes out near four times 4kT·gm, so a lower gm per current buys less than expected, and
a third of the load's noise at 1 MHz is flicker.

### Variants of this round

Figures marked "by hand" come from `ngspice -b` on a copy of loop3 or settle3 with the private
netlist of the variant, the kit header of the named corner and the `.spiceinit` that signoff
writes. The by-hand settle3 runs used the other cells of the channel as they stood at 07:30, so
they compare variants with each other only. Noise is the output-to-pair power ratio at 1 MHz as
above. All at tt unless named.

| Variant | idd | pm_diff | fc_diff | Noise | settle3 |
|---|---|---|---|---|---|
| loads 6 / 5 um at 0.3 V overdrive, xn at vlg (1.12 V), tail 25 uA, top 3.3 uA, pair 384 / 1 | 64.0 uA | 39.8 / 36.1 | 22.9 / 23.7 MHz | | |
| same, pair 192 / 1, lvt cascodes 8 / 0.5 | 63.9 uA | 50.2 / 44.2 | 21.1 / 22.2 MHz | 2.95 | |
| loads 4 / 5 um at 0.45 V, xn at vx (1.0 V), top 5.5 uA, tail 25 uA | 71.0 uA | 68.9 / 60.7 | 17.9 / 19.8 MHz | 2.97 | 128.1 / 122.6 ns |
| top 4.5 uA, tail 23 uA, idle 7.6 uA | 63.8 uA | 67.9 / 59.1 | 17.2 / 19.2 MHz | 2.90 | 151.4 / 144.0 ns |
| top 5.9 uA, tail 23 uA | 67.0 uA | 73.5 / 65.1 | 16.1 / 18.2 MHz | | 109.1 / 117.6 ns |
| top 5.9 uA, tail 19.4 uA | | | | 3.36 | 98.2 / 106.4 ns |
| top 5.9 uA, tail 17.5 uA | | | | | 101.6 / 106.9 ns |
| top 7.4 uA, tail 17.5 uA (kept) | 63.7 uA | 81.0 / 73.2 | 11.3 / 13.3 MHz | 3.78 | 101.0 / 84.6 ns |

With tail 23 uA and top 4.5 uA the loop bench showed 59 to 68 degrees, but in the channel the
output rang at about 26 MHz with a decay of 0.2 per period, and OTA3's virtual ground rang with
it at almost the same amplitude. OTA2's output, which feeds OTA3's virtual ground through Cc in
p1, carried a third of that ring, so the channel loads OTA3's loop more heavily than loop3 does.
More top current (cascode gm, which sets the pole of Cm against 1/gm at sn) and a lower tail
removed the ring, at the price of the noise.

A cross-coupled pair beside MND1 and MND2 (half their width) doubled the common-mode error gain,
and the common-mode loop crossed at 23 MHz with 11 degrees (by hand, tt), so a faster MK gate needs
a lower-impedance driver, not more gain.

The common-mode error and the headroom at the corners were closed on the kept sizing by hand and
then checked by signoff:

| Step | Worst room | Output CM - VCM at tt / ss_cold / ss_hot / ff_hot |
|---|---|---|
| vx at 1.0 V, MNCS 1.5 uA, MK at L = 0.3 um (signoff) | 82 mV, cascode at ff_hot | -6.0 / -3.3 / +3.8 / -15.7 mV |
| vx at 1.05 V, MNCS 1.4 uA, MND1 W = 1.99 (by hand) | 96 mV, loads at ss_hot | -0.1 / +3.5 / +10.5 / -9.7 mV |
| MK and MND1 at L = 0.4 um, MND1 W = 2.09 (signoff, kept) | 106 mV, loads at ss_hot | +0.5 / -0.6 / +7.5 / -7.9 mV |

### Settle row attempts of this round

| Attempt | settle3 | Cause | Fix tried |
|---|---|---|---|
| quiet loads, top 5.5 uA, tail 25 uA (by hand, tt) | 128.1 / 122.6 ns | a 28 MHz ring with a decay of 0.14 per period | more top current, less tail |
| top 4.5 uA, tail 23 uA (by hand, tt) | 151.4 / 144.0 ns | the same ring, less damped | top current back up |
| top 7.4 uA, tail 17.5 uA (by hand, tt) | 101.0 / 84.6 ns | no ring; a 4 mV dip at 40 ns while OTA2's output and the common mode settle, then a 0.2 mV plateau and a 20 ns tail | none yet |
| kept cut (signoff, tt) | 105.6 / 90.7 ns | the same dip and tail | none yet |

In the signoff run the error reaches 0.6 mV at 32 ns, dips to 4.2 mV at 44 ns, holds near 0.2 mV
from 68 to 88 ns and enters the band (about 31 uV) at 106 ns. No tail boost was built, because the
kick leaves the pair's linear range only briefly: in the by-hand run of the kept sizing the
virtual-ground difference fell from 108 mV to 40 mV within 4 ns of the kick.

### What remains

| Item | Figure | Likely lever |
|---|---|---|
| White noise at 1 MHz | 3.8 times the pair's power | the loads: degenerated loads, or a higher overdrive with more room below xn; the top current that the margin needs adds to the load current |
| settle3 | 105.6 / 183.2 / 142.9 / 99.0 ns at tt / ss_cold / ss_hot / ff_hot | at tt the common-mode loop and OTA2's settling in p1, which set the dip at 40 ns and the tail; at ss_cold the 23 ns linear recovery, whose pole is not yet found |
| Common-mode crossover | 7.3 to 9.6 MHz | a low-impedance driver for the MK gate (a source follower from the error diode), since more error gain rang |
| Output common mode | within 7.9 mV of VCM in loop3, 25.7 mV above in the channel at ss_cold (by hand) | met in loop3; in the channel, larger CS and CR or smaller refresh gates against their charge injection |
| Headroom | 106 mV at ss_hot (loads) | met; a higher load overdrive needs xn higher, which the top sources at ss_cold (VDD 1.62 V) limit |

## Not kept in the channel

The channel keeps the former OTA3 (telescopic cascode, ports renamed to PH and PI, its refresh
already in its own holding phase). With the folded OTA3 of the second round beside the new OTA1 and
OTA2, the channel runs at tt gave:

| Figure | Folded OTA3 | Former OTA3 |
|---|---|---|
| OTA3 terms of the noise row at tt (in band, pins, holding), root sum | 16.5 uV (4.1, 8.2, 13.8) | 9.4 uV (3.3, 4.6, 7.5), doc/notes/noise-05 |
| settle3 at tt, channel | 101.9 ns, past the phase | 82.9 ns (CI of commit f46d99f) |
| jitter loss on the model at ss_cold, with the new OTA1 and OTA2 | 6.34 dB against 1 dB | not run with the new OTA1 and OTA2 |

Runs: `signoff sim signoff/alcyra.toml noise --corner tt`, `settle3 --corner tt` and
`model --corner ss_cold` on the working netlists. The folded OTA3 was noisier at every sampled
term, because its cascode loop peaks in the tens of MHz as OTA1's did (doc/notes/noise-06), and
slower at the slow corners. Its loop figures and devices stay in this note for the next attempt,
which must first remove that peaking. This is the second recorded attempt at settle3 on a folded
first stage.

# OTA1 as a folded, chopped first stage

OTA1 keeps its PMOS input pair, its class-AB output stage, its current-buffer compensation and
its switched-capacitor CMFB, but the pair now folds into the sources of the NMOS cascodes. Each
fold node carries the drain of one pair device and one long NMOS load, and an NMOS chopper sits
between the fold nodes and the cascode sources, so that the pair current and the load current both
pass it before they reach the cascodes. A second chopper of transmission gates swaps the pair's
gates between INP and INN. A long PMOS current source tops each of xn and xp, and both output
transistors are now driven from xn (or xp) through switched-capacitor level shifts, so that xn and
xp idle at VCM (0.8 V) instead of at the gate voltage of the output NMOS. The cascode sources and
the fold nodes sit near 0.5 V and every load keeps at least 139 mV of drain headroom at every corner.

The CMFB acts through the tail. A weak-inversion NMOS (MNE) senses the switched-capacitor common
mode and pulls a PMOS diode (MPC), whose copy (MPTC) supplies the common-mode part of the tail. A
slow second path (MNS) steals current from the load replica, so it moves the NMOS load gates and
sets the common mode at DC. The reason for acting mainly on the tail is given under the variants.

## Ports and phases

| Port | Use |
|---|---|
| INP, INN | inputs, INP drives OUTP without inversion |
| OUTP, OUTN | outputs |
| VCM | output common-mode reference, also the idle level of xn and xp |
| IBIAS | 4 uA sink from the bias cell |
| PH, PHB | holding phase (p1 for OTA1): CR joins the CMFB, the refresh capacitors join the level shifts |
| PI, PIB | integrating phase (p2 for OTA1): CR and the refresh capacitors recharge from their references |
| CH, CHB | chopper state, CH high passes INP to MIP and connects each fold node to its own cascode |
| VDD, VSS | supplies |

CH and CHB must flip in the dead time after p2d falls and before p1 rises, and must stay constant
through both phases. The loop bench holds CH high.

## Devices

Sizes are W / L / fingers in um. Currents, gm and the headroom (|V_DS| minus |V_DSAT|) come from the
frozen integrating state of `signoff sim signoff/alcyra.toml loop1 --corner tt --schematic`
(the bench writes them to loop1_devices.int). The switches are left out.

| Device | Model | Size | Current (uA) | gm (uS) | Headroom (V) | Role |
|---|---|---|---|---|---|---|
| MPB | pfet_01v8_lvt | 16 / 2 / 4 | 4.1 | 44 | 0.44 | IBIAS diode |
| MPX, MPK, MPR | pfet_01v8_lvt | 4 / 2 / 1 | 1.0 to 1.1 | 11 | 0.43 to 1.21 | sources for vx, vcas, vref |
| MPL | pfet_01v8_lvt | 7 / 2 / 1 | 1.5 | 18 | 0.75 | source for the load replica and the slow CMFB path |
| MNX | nfet_01v8_lvt | 2.9 / 0.5 / 1 | 1.1 | 23 | 0.44 | output NMOS replica (vx) |
| MNL, MNLC | nfet_01v8 | 0.42 / 6, 1.6 / 0.5 | 1.0 | 5, 20 | 0.16, 0.36 | cascoded load replica (vbn) |
| MNS | nfet_01v8_lvt | 3.8 / 1 / 1 | 0.5 | 12 | 0.87 | slow CMFB path on vbn |
| MNDC | nfet_01v8 | 40 / 20 / 2 | 0 | | | 3.4 pF on vbn, holds the slow path near 0.2 MHz |
| MNK | nfet_01v8 | 0.42 / 18 / 1 | 1.0 | 3 | 0.64 | cascode gate diode (vcas) |
| MNR | nfet_01v8_lvt | 9 / 1 / 1 | 1.1 | 25 | 0.39 | CMFB reference (vref) |
| MNG, MNQ | nfet_01v8_lvt | 9 / 1 / 1 | 1.4, 1.1 | 31, 25 | 1.32, 0.41 | sinks for gr and vtop, copies of MNR |
| MPGR | pfet_01v8_lvt | 3.6 / 0.5 / 1 | 1.4 | 19 | 0.34 | output PMOS replica (gr) |
| MPQ | pfet_01v8 | 0.84 / 4 / 1 | 1.1 | 5 | 1.00 | top source replica (vtop) |
| MPT | pfet_01v8_lvt | 128 / 2 / 16 | 26.7 | 323 | 0.67 | fixed tail |
| MPTC | pfet_01v8_lvt | 8 / 0.5 / 2 | 12.5 | 121 | 0.60 | CMFB part of the tail |
| MPTL | pfet_01v8_lvt | 136 / 2 / 17 | 12.5 | 116 | triode | limits MPTC to 29 uA |
| MIN, MIP | pfet_01v8_lvt | 320 / 0.5 / 32 | 19.6 | 368 | 0.44 | input pair |
| MLN, MLP | nfet_01v8 | 12.18 / 6 / 29 | 27.8 | 140 | 0.18 | loads |
| MCN, MCP | nfet_01v8 | 16 / 0.5 / 2 | 8.2 | 177 | 0.25 | cascodes, their sources take Cm |
| MTN, MTP | pfet_01v8 | 9.6 / 4 / 2 | 8.2 | 50 | 0.70 | top sources |
| MNE | nfet_01v8_lvt | 21 / 1 / 3 | 3.0 | 70 | 1.15 | CMFB amplifier |
| MPC | pfet_01v8_lvt | 1 / 0.5 / 1 | 3.0 | 21 | 0.34 | CMFB diode |
| MONP, MOPP | pfet_01v8_lvt | 30 / 0.5 / 10 | 12.0 | 161 | 0.91 | output PMOS |
| MONN, MOPN | nfet_01v8_lvt | 20 / 0.5 / 5 | 12.0 | 253 | 0.74 | output NMOS |

| Capacitor | Value | Use |
|---|---|---|
| CMN, CMP | 3.5 pF | Miller capacitors, unchanged |
| CBPN, CBNN, CBPP, CBNP | 0.5 pF | level shifts to the output gates |
| CRPN, CRNN, CRPP, CRNP | 0.1 pF | level-shift refresh to gr - VCM and vx - VCM |
| CSN, CSP | 0.5 pF | CMFB sense |
| CRN, CRP | 0.1 pF | CMFB refresh to vref - VCM |

The netlist holds 81 MOSFETs and 14 capacitors (55 MOSFETs before). The bias branches run at 1.0
to 1.5 uA and are plain diode-connected copies of the devices they bias, so that they can move into
a shared bias generator: MNX is MONN at 1/6.9, MPGR is MONP at 1/8.3, MNL is a load at 1/29 under MNLC, a
cascode copy at 1/10, MPQ is a top source at 1/11 and MNR is MNE at 1/2.3. MNG carries 1.4 uA because its
drain sits at gr, 0.9 V above the drain of MNR.

## Figures at the four corners

`signoff sim signoff/alcyra.toml loop1 --corner CORNER --schematic`. Margins and crossovers are given
as holding / integrating. The output common mode is the error of the settled transient from VCM.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pm_diff (deg) | 74.7 / 83.3 | 79.0 / 86.1 | 71.8 / 81.2 | 68.3 / 78.8 |
| Differential crossover (MHz) | 18.5 / 16.0 | 14.4 / 12.4 | 15.4 / 13.1 | 22.9 / 19.7 |
| pm_cm (deg) | 67.3 / 68.1 | 70.7 / 71.5 | 64.8 / 65.8 | 64.9 / 65.7 |
| Common-mode crossover (MHz) | 5.3 / 5.2 | 4.5 / 4.4 | 4.5 / 4.4 | 5.8 / 5.6 |
| Output common-mode error (mV) | +0.8 / +2.2 | +3.6 / +4.3 | +3.2 / +4.1 | -2.0 / +0.4 |
| headroom_mv | 174.8 | 185.2 | 139.5 | 165.8 |
| idd_ua | 94.3 | 78.2 | 92.8 | 105.2 |
| DC gain (dB) | 95.0 | 97.0 | 90.3 | 92.1 |
| noise_excess | 3.14 | 3.84 | 2.86 | 2.84 |

The least headroom is always a load (MLN, MLP). The supply current at tt is 94.3 uA against 100.5 uA
before.

## Noise at 1 MHz

The loop bench runs `noise v(outp,outn) vnoise dec 10 1e6 1e6 1` in the frozen integrating state and
writes every contribution to loop1_noise.int. The chopper is held, so each density includes the
device's flicker noise at 1 MHz. At tt the output density is 14.87 nV/rtHz and the pair gives
8.39 nV/rtHz.

| Device | Contribution (nV/rtHz) | Share of the output power | Thermal / flicker part (nV/rtHz) |
|---|---|---|---|
| MLN, MLP (each) | 7.71 | 26.9 % | 6.92 / 3.42 |
| MIN, MIP (each) | 5.93 | 15.9 % | 5.73 / 1.54 |
| MTN, MTP (each) | 3.18 | 4.6 % | 3.15 / 0.50 |
| MCN, MCP (each) | 1.74 | 1.4 % | 1.01 / 1.42 |
| MNCIN, MNCIP (each) | 1.48 | 1.0 % | 1.34 / 0 |
| MSFN, MSFP (each) | 0.16 | below 0.1 % | |
| output stage, CMFB, bias | below 0.05 each | below 0.1 % | |

The OTA makes 3.13 times its pair's noise power at 1 MHz (1.77 times in density), 2.85 times in its
thermal parts alone. Before the redesign the review estimated about six times. The loads set the
rest: the kit's nfet_01v8 shows a thermal noise factor near 2.1 at every length (a single device at
17 uA gave 1.66 pA/rtHz at 77 to 85 uS for L = 1 to 8 um), and the loads carry the pair current plus
the cascode current at no more than about 0.33 V of saturation voltage, which the fold node allows.

## Variants of the loop

Each row is one `signoff sim signoff/alcyra.toml loop1 --corner tt --schematic` run (ss_cold or
ff_hot where named) on the schematic as it stood. The figures are the worse of the two states.

| Variant | pm_diff | pm_cm, crossover | Other figures | What limited it |
|---|---|---|---|---|
| Split load: long fixed load beside a short CMFB load (L = 1) driven by a weak-inversion PMOS amplifier, pair 640 / 2, cascode 10 uA | 24.1 deg | 50.4 deg, 9.7 MHz | CM +33 mV, 104 uA, noise_excess 8.0 | the 640-um pair drains load the cascode sources, so the current buffer's non-dominant pair sat near 21 MHz; the short CMFB loads made 57 % of the noise (9.2 nV/rtHz of flicker each) |
| Separate 3-uA current buffer for Cm, pair 320 / 1 | 30.6 deg | 15.8 deg | crossover 60 MHz | the buffer's zero gm/Cm fell to 3.6 MHz, so the loop gain stayed at 13 dB from 3 to 20 MHz |
| Cm back on the cascode sources, cascode 12 uA | 66.6 deg | 34.4 deg, 14 MHz | noise_excess 5.7 | the CMFB loads still dominated the noise, and the common-mode loop lagged |
| CMFB through the tail, 24 uA of 40 controlled, all loads long | 66.1 deg | 37.9 deg, 12 MHz | noise_excess 4.2 | an extra lag of about 27 deg at 10 MHz in the common-mode path only |
| Same, 12 uA of the tail controlled | 68.5 deg | 73.5 deg, 5.5 MHz | CM -9 mV, noise_excess 4.0 | crossover well below 15 MHz |
| Loads at L = 6 and 0.33 V, tops at L = 4 with high overdrive, 12-um input switches | 59.4 deg | 66.9 deg, 8 MHz | noise_excess 3.1, CM -46 mV at ff_hot | the L = 1 PMOS copies gain 10 to 15 % at 1.98 V, the NMOS loads do not |
| PMOS copies at L = 2, cascoded load replica, slow CMFB path MNS with 3.4 pF on vbn, MNE and MNS centred | 61.3 to 75.3 deg over the corners | 68.9 to 72.7 deg, 4.3 to 6.1 MHz | CM within 5 mV at all four corners | kept |
| MNE in strong inversion (0.2 V overdrive), 6.8 pF on vbn | 70.4 deg | 56.8 deg, 1.5 MHz | CM -21 mV | the slow path then set the crossover |

The short CMFB loads of the first variant drove the load gates, as the design review asks, and they are
the reason it was left. A load that carries the common-mode current adds its own noise to the
differential output, and to reach the 15 MHz crossover it must carry about 16 uA at a short length,
where its flicker noise at 1 MHz alone exceeded the pair's. The tail adds only common-mode noise, so
the fast common-mode path moved there, and the load gates keep the slow path that holds the DC level.

## Settling attempts

`signoff sim signoff/alcyra.toml settle1 --corner tt --schematic`, or the same deck as signoff writes
it, run by hand with its `.spiceinit` and OTA1's subcircuit replaced (marked "hand"). Figures are
integrating / holding window in ns. These are the recorded attempts on the new first stage.

| Attempt | settle1 (ns) | Cause found in the waveform | Fix tried next |
|---|---|---|---|
| First complete cut (tail CMFB in weak inversion, output PMOS 60 / 1, pair 160 / 0.5) | 138.6 / 99.0 | at the p2 edge the exponential CMFB amplifier pulled MPTC to about 80 uA, and the output common mode fell by 300 mV; xp then rose only at the top current into the 60 / 1 output gate | limit MPTC |
| MPTL limits MPTC to 25 uA | 137.5 / 82.5 | xp still rose at about 20 V/us, the top current into 0.45 pF | output PMOS 30 / 0.5 |
| Output PMOS 30 / 0.5, replica scaled (hand) | 110.2 / 80.5 | the error decayed at the loop's 12 to 14 MHz crossover | more pair current |
| Pair 320 / 0.5, top sources 8 uA, tail 4 uA larger (hand) | 91.4 / 71.2 | common-mode recovery of about 40 ns leaks into the differential error | faster CMFB |
| MPTC 6 um (hand) | 89.7 / 69.8 | same | |
| MPTC 8 um (hand, and signoff at tt) | 88.6 / 68.1 | a 25 mV bump of the virtual ground 30 to 45 ns after the edge | kept |
| Output idle 10 uA instead of 12 uA (hand) | 89.8 / 68.5 | | not kept |
| Top sources 10 uA, tail 4 uA smaller (hand) | 99.7 / 73.7 | | not kept |
| Tail 4 uA larger, loads 2 uA larger, 10 uA idle (hand) | 107.1 / 63.5 | | not kept |
| Tail 4 uA larger, 10 uA idle (hand) | 249.6 / 52.6 | the CMFB part of the tail ran out of range | not kept |
| CR 0.2 pF with 10 uA idle (signoff) | 93.5 / 69.4 | | not kept |
| NMOS clamps from VDD to xn and xp, gates on vcas, off at balance (hand) | 90.0 / 69.0 | | not kept |

The kept schematic gives these figures at the four corners. The channel around OTA1 holds the
other OTAs as their schematics stood during the runs, and they were being redesigned at the same time.

| Corner | settle1 (ns) | What the waveform shows |
|---|---|---|
| tt | 88.6 / 68.1 | a 25 mV bump of the virtual ground 30 to 45 ns after the edge, then a clean decay |
| ss_cold | no value | the stretched phase before the step still moves by 0.46 mV in its last 10 % |
| ss_hot | 123.6 / 105.6 | a slow tail, 0.9 mV at 80 ns and 0.2 mV at 120 ns |
| ff_hot | 134.2 / 83.0 | a ringing near 50 MHz that loses only about a third of its amplitude each period, which loop1's margins at ff_hot (68 deg holding) do not show |

At ss_cold settle_post refuses the run, because the stretched holding phase before the step still
moves in its last 10 %. The waveform of that corner shows two causes. The holding phase
contains a 45-ns stretch in which xn rises at the top current, about 9 V/us, while the virtual
ground stays 15 mV off. And OTA1's output common mode in the channel sits 32 to 40 mV above VCM in
the stretched phases and drifts, although loop1 at ss_cold settles it within 4.3 mV: the level
shifts and the CMFB refresh correct only about 15 % of their error a cycle (estimate from the
capacitor ratios), which the 21 cycles before the stretched phases do not finish.

## What remains

| Item | Figure | Lever |
|---|---|---|
| settle1 | 88.6 / 68.1 ns at tt, 123.6 and 134.2 ns at ss_hot and ff_hot, no value at ss_cold | a class-AB top source, or a boost of the top current while xn or xp is far below VCM, because only the top sources pull xn and xp up; a tail boost as in E9 does not reach that pull-up in a folded stage |
| Common-mode crossover | 4.4 to 5.8 MHz against 15 MHz | the common-mode transconductance must be near the pair's 0.37 mS, which needs about 30 uA of controlled tail current behind a current-limited amplifier (estimate) |
| Noise | 3.13 times the pair's power at 1 MHz against 2 | degenerated loads (a poly resistor of about 8 kOhm in each source would cut their noise about five times, estimate), which needs the fold node near 0.6 V |
| Supply current | 105.2 uA at ff_hot | the limit is at tt only (94.3 uA) |

The layout in layout/ota1.tcl no longer matches this schematic, so every channel bench must run
with `--schematic` until it is redrawn.

# Second round: damping, settling and the stage network

The second round keeps the folded, chopped stage and its ports, and changes sizes only. The pole
pair near 50 MHz that the noise bench found is a local resonance of the output stage with the
current buffer, and it depends on the load that the real stage network puts on the output, so
loop1 now carries that network. More cascode current damps the pair, a shorter output stage moves
it up, and more pair current brings settle1 under 80 ns at tt. The tables above describe the first
round. Where this section gives a device or a figure, it replaces them.

## The pole pair near 50 MHz

The first loop1 loaded OTA1 with 4.1 pF through 800 ohm in both states. In p2 the virtual grounds
really carry Cd and Cdamp (8.4 pF per side) through the top-plate switches and the bottom-plate
short, and in p1 the output carries Cdamp and Cin (8 pF). loop1 now holds these capacitors with the
switch on-resistances that the noise bench measures at tt (323 to 750 ohm), in the transient and in
both frozen states, and its bench resistors are noiseless. It also sweeps the output noise of the
integrating state from 1 MHz to 1 GHz and prints the peak density over the density at 1 MHz
(`noise_peak_ratio`), its frequency and the rms noise in that band (`noise_rms_uv`).

With this network the first-round OTA gives a noise peak 3.26 times the 1 MHz density at 45 MHz and
263 uV rms, which matches the noise bench (47.6 against 14.8 nV/rtHz, 266 uV). The device
contributions at 50 MHz show the cause. The cascodes give 29.6 nV/rtHz each there (1.7 at 1 MHz)
and the top sources 12.1, while the pair gives 6.5, so the peak is not in the main loop but in the
local loop from the output through Cm, the cascode source, the cascode and xn back to the output
gates. The return ratio of the main loop flattens at -3 dB between 25 and 40 MHz and then falls
through -180 deg at 58 MHz with 8.7 dB of gain margin. With ideal switches the same OTA has a second
crossover at 50 MHz and a negative margin, so the switch resistance was damping the pair, not
causing it.

The damping of that loop grows with the cascode transconductance, which at 8 uA in weak inversion
(177 uS) left the current buffer's corner gm/Cm near 8 MHz, below the main crossover. Each row
below is one change to the named OTA. The figure of merit is the peak of 1/|1 + T| of the
differential loop in the integrating state, or the noise peak ratio and rms where loop1 gave them.

| Variant | Bench | Peak of 1/\|1+T\| | Noise peak ratio, rms | Kept |
|---|---|---|---|---|
| first round | noise bench deck, hand, tt | 2.09 at 50 MHz | 3.26 at 45 MHz, 263 uV (loop1) | |
| cascodes 32 um instead of 16 | same | 2.11 | | no, gm/I is at its weak-inversion limit |
| 100 fF from xn and xp to ground | same | 3.52 at 35 MHz | | no |
| direct Miller 50, 100, 200 fF from xn to the output | same | 2.62, 3.12, 4.26 | | no |
| 5 to 20 kOhm with 0.5 to 1 pF from xn to xp | same | 1.7 to 6.5 at 13 to 18 MHz | | no, the main margin falls to 12 to 45 deg |
| top sources and cascodes at 12, 16, 20 uA | same | 1.67, 1.47, 1.38 | | 12 uA, for power |
| second-round sizes before the last two rows (tail 37 uA, top 12 uA, output L = 0.5) | loop1 hand, tt | 1.83 at 56 MHz | 2.32 at 50 MHz, 216 uV | |
| 500 ohm, 1 kOhm, 2 kOhm in series with Cm | same | 1.64, 1.59, 1.60 | 2.11, 2.02, 1.96 | no, the zero leaves a doublet (settle1 91.1 ns with 1 kOhm, poly resistor) and 2 kOhm crosses a second time at 51 MHz |
| cascodes at L = 0.25 | same | 1.67 | 2.07 | no, headroom 111 mV |
| top sources at L = 2 | same | 1.63 | 1.83 | no, 104 uA |
| output stage and its replicas at L = 0.35, same idle | same | 1.52 at 71 MHz | 1.85 at 63 MHz, 224 uV | kept |

The shorter output transistors carry less gate capacitance on xn for the same current, which moves
the pair from about 56 to 71 MHz and damps it. The rms grows a little because the peak moves up in
frequency. The kept cell gives a noise peak ratio of 1.76 to 2.07 over the corners.

## Settling attempts

`signoff sim signoff/alcyra.toml settle1 --corner CORNER --schematic`, or the deck that it writes,
run by hand in its folder with OTA1's subcircuit edited (marked "hand"). The hand runs tie the four
level-shifted gates to gr and vx in the operating point, as benches/cmfb_start.inc now does.
Figures are integrating / holding window in ns, at tt unless named.

| Attempt | settle1 (ns) | Cause found in the waveform | Fix tried next |
|---|---|---|---|
| Top sources 14.7 uA, loads 34 uA, output idle 8.5 uA (signoff, gates not yet tied) | no value | the operating point left the output gates on gmin, xn started at 1.54 V, both outputs sat at ground for 2 us and pushed the virtual grounds' common mode to 1.08 V, which was still drifting in the stretched phase | tie the gates in the operating point |
| Same, hand | 90.4 / 72.8 | the slew ends about 40 ns after the edge, then the error decays with a time constant of 10.5 ns, the 14.9 MHz crossover (the first-round OTA gives 86.2 / 67.9 in the same deck) | more pair current |
| Output idle 12 uA (hand) | 90.4 / 68.1 | no change | |
| Top sources 20 uA (hand) | 90.1 / 72.7 | no change, the pull-up of xn does not limit this corner | |
| Fixed tail 33 uA (MPT 160 um), top 12 uA (hand) | 80.4 / 68.5 | faster linear decay | more tail |
| Same with output idle 6.8 uA (hand) | 80.8 / 72.1 | | |
| Fixed tail 37 uA, top 10 uA, idle 6.8 uA (hand) | 80.0 / 70.8 | | |
| Fixed tail 37 uA, top 12 uA, idle 7 uA (hand, twice) | 77.4 / 70.5, 77.1 / 71.3 | loop1 gives 101 uA | trim the current |
| Same with 1 kOhm poly resistor in series with Cm (hand) | 91.1 / 80.2 | a slow doublet | not kept |
| Output stage at L = 0.35 (hand) | 76.9 / 70.4 | | |
| Same with the fixed tail at 35 uA (hand) | 78.6 / 71.1 | | |
| Same with MPL at 1 uA instead of 1.5 uA (hand) | 83.0 / 74.4 | | not kept |
| Tail 35 uA, top 11.8 uA, output L = 0.35 at 6.2 uA (hand) | 77.0 / 75.5 | | kept |
| Kept cell (signoff) | 76.8 / 75.4 | | |
| Kept cell at ss_hot (signoff) | 130.3 / 120.3 | a slew that still leaves 75 mV at 40 ns, an overshoot of 21 mV at 60 ns and a 0.2 mV tail to 140 ns | |
| Top sources 16 uA at ss_hot (hand) | 128.9 / 118.0 | no real change | open |

At ss_cold the kept cell gives 105.7 ns in the integrating window, and the holding window ends in a
0.2 to 0.3 mV tail from 100 to 140 ns (141.7 ns), after the real phase. At ff_hot it gives
63.6 / 56.6 ns.

## Devices of the second round

Sizes are W / L / fingers in um. The operating point is the frozen integrating state of
`signoff sim signoff/alcyra.toml loop1 --corner tt --schematic`. Devices not listed are unchanged.

| Device | Model | Size | Current (uA) | gm (uS) | Headroom (V) | Change |
|---|---|---|---|---|---|---|
| MPT | pfet_01v8_lvt | 168 / 2 / 21 | 35.0 | 424 | 0.67 | fixed tail from 27 uA, for the pair gm |
| MPTC | pfet_01v8_lvt | 8 / 0.5 / 2 | 12.5 | 122 | 0.59 | unchanged |
| MIN, MIP | pfet_01v8_lvt | 320 / 0.5 / 32 | 23.8 | 437 | 0.46 | from 19.6 uA |
| MLN, MLP | nfet_01v8 | 15.8 / 6 / 29 | 35.5 | 181 | 0.17 | pair plus top current |
| MCN, MCP | nfet_01v8 | 16 / 0.5 / 2 | 11.8 | 243 | 0.27 | from 8.2 uA, damps the pole pair |
| MTN, MTP | pfet_01v8 | 12.9 / 4 / 4 | 11.8 | 69 | 0.68 | top sources from 8.2 uA |
| MONP, MOPP | pfet_01v8_lvt | 9.6 / 0.35 / 8 | 6.2 | 79 | 0.91 | from 30 / 0.5 at 12 uA |
| MONN, MOPN | nfet_01v8_lvt | 6.3 / 0.35 / 3 | 6.2 | 128 | 0.74 | from 20 / 0.5 |
| MPGR | pfet_01v8_lvt | 2.52 / 0.35 / 1 | 1.4 | 18 | 0.24 | replica of MONP at 1/3.8 |
| MNX | nfet_01v8_lvt | 2.03 / 0.35 / 1 | 1.1 | 23 | 0.46 | replica of MONN at 1/3.1 |
| MNDC | nfet_01v8 | 40 / 20 / 2 | 0 | | | 6.8 pF on vbn instead of 3.4 pF, for pm_cm at ss_hot |

The bias branches keep their 1.0 to 1.5 uA. The cell has 81 MOSFETs and 14 capacitors as before.

## Figures of the second round

`signoff sim signoff/alcyra.toml loop1 --corner CORNER --schematic` and the same for settle1.
Margins and crossovers are holding / integrating.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pm_diff (deg) | 73.0 / 81.1 | 76.3 / 83.0 | 68.9 / 77.5 | 71.0 / 79.7 |
| Differential crossover (MHz) | 21.3 / 17.9 | 17.1 / 14.4 | 17.4 / 14.8 | 25.2 / 21.3 |
| pm_cm (deg) | 65.5 / 70.5 | 69.5 / 73.6 | 61.4 / 68.1 | 64.6 / 69.3 |
| Common-mode crossover (MHz) | 5.5 / 5.2 | 4.7 / 4.5 | 4.7 / 4.4 | 5.8 / 5.5 |
| Output common-mode error (mV) | +1.3 / +2.1 | +6.0 / +6.4 | +4.8 / +5.3 | -3.7 / -2.1 |
| headroom_mv | 167.6 | 182.8 | 161.3 | 152.5 |
| idd_ua | 97.8 | 79.8 | 97.5 | 111.8 |
| DC gain (dB) | 91.7 | 93.7 | 87.2 | 88.7 |
| noise_excess | 3.25 | 3.99 | 2.95 | 2.91 |
| noise_peak_ratio, at (MHz) | 1.89, 63 | 1.76, 56 | 1.92, 45 | 2.07, 71 |
| noise_rms_uv, 1 MHz to 1 GHz | 222 | 186 | 223 | 267 |
| settle1 (ns) | 76.8 / 75.4 | 105.7 / 141.7 | 130.3 / 120.3 | 63.6 / 56.6 |

The least headroom is a load at every corner. The noise excess now counts the OTA's devices only,
because the bench resistors are noiseless (the first round's 3.13 included them).

`python3 scripts/noise_bench.py --runs ota1` run by hand at tt on the kept cell, with the other
cells as build/trial.toml held them at 07:53, gives 227.8 uV rms wideband (266.3 uV for the first
round), 151.0 uV across the sampling capacitors (194.8 uV), a density peak of 26.4 nV/rtHz at
63 MHz (47.6 nV/rtHz at 50 MHz) and a white excess of 3.00.

## Noise at 1 MHz, second round

From loop1_noise.int of the tt run, output density 14.02 nV/rtHz, pair 7.78 nV/rtHz.

| Device | Contribution (nV/rtHz) | Share of the output power | Thermal / flicker part (nV/rtHz) |
|---|---|---|---|
| MLN, MLP (each) | 7.32 | 27.3 % | 6.57 / 3.22 |
| MIN, MIP (each) | 5.50 | 15.4 % | 5.28 / 1.55 |
| MTN, MTP (each) | 3.15 | 5.1 % | 3.11 / 0.50 |
| MCN, MCP (each) | 1.52 | 1.2 % | 0.81 / 1.28 |
| MNCIN, MNCIP (each) | 1.48 | 1.1 % | 1.34 / 0 |
| MSFN, MSFP (each) | 0.15 | below 0.1 % | |
| output stage, CMFB, bias | below 0.03 each | below 0.1 % | |

## The common-mode loop

The common-mode return ratio (ss_hot, holding) has -121 deg at 5 MHz, -155 deg at 10 MHz and
-179 deg at 15.8 MHz, so a crossover at 15 MHz needs that lag removed before any gain is added.
The lag is not in the CMFB amplifier. Its gain from vcmfb to vc is a flat 9.4 dB with 3 deg of lag at
5 MHz, and the tail node follows vc flatly. It is in the step from the tail to the fold node, where
the transfer rises with frequency and its phase runs from +43 deg at 1 MHz to -55 deg at 10 MHz. The
virtual grounds have no common-mode path of their own, so their common mode follows the output
through Cint, and the pair and its tail (about 2 pF) see that signal too. A likely cause is that
second path through Cint and the tail. The slow path on vbn also costs phase: with 0.85 pF on vbn,
pm_cm at ss_hot falls to 50.6 deg, with 6.8 pF it is 61.4 deg.

## What remains after the second round

| Item | Figure | Lever |
|---|---|---|
| settle1 at ss_hot and ss_cold | 130.3 / 120.3 ns and 105.7 / 141.7 ns | at ss_hot the slew still leaves 75 mV at 40 ns: a tail boost above 50 mV of input (E9). At ss_cold the holding window ends in a 0.3 mV tail, still to be found |
| Common-mode crossover | 4.4 to 5.8 MHz against 15 MHz | remove the lag between the tail and the fold nodes (smaller tail and pair source capacitance, or a common-mode current injected at the fold nodes instead of the tail) |
| Noise | 3.25 times the pair's power at tt against 2 | the loads give 55 % of the output power. Poly degeneration of about 3 kOhm would cut their part to about 0.55 times (estimate) but needs 0.11 V more on the fold nodes, so vcas and the load replica must move with it |
| Supply current | 97.8 uA at tt against 98 uA | no room for more static current |

# Third round: margin for the drawn cell and a limited slow path

The drawn cell (doc/notes, "OTA1 layout for the folded, chopped first stage") loads xn, xp, the four
output gates and the level-shift refresh nets with 15 to 33 fF of wiring each, and with the Miller
capacitors of the second round loop1 on the extracted cell gave 46.3 to 56.1 deg of pm_diff in the
holding state, against 60 deg. A hand run of the extracted cell with the Miller capacitors scaled
(signoff's own loop1 decks of the core run, only the two capacitors' widths edited) gave:

| Miller capacitors | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 3.5 pF (two units), as drawn | 52.3 | 56.1 | 46.3 | 50.1 |
| 1.3 times | | | 58.3 | |
| 1.45 times | | | 63.1 | |
| 1.5 times | 70.4 | 72.7 | 64.6 | 69.4 |

Each side now has three units (5.2 pF). Removing wiring cannot reach the same margin, because the
level-shift capacitors' bottom plates alone cost 8 deg at ss_hot. The slow common-mode path also
gets a source limiter (MNSL, W = 9 um, L = 1 um, gate on vref) and MNS widens to 7 um, which removes
the start-up latch described in doc/notes, "Start-up of the folded first stage".

`signoff sim signoff/alcyra.toml loop1 --corner tt,ss_cold,ss_hot,ff_hot -j 4` on the schematic
of this round (integrating / holding):

| Corner | pm_diff (deg) | fc_diff (MHz) | pm_cm (deg) | fc_cm (MHz) | CM error (mV) | headroom_mv | idd_ua | noise_peak_ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 84.9 / 80.3 | 11.5 / 13.8 | 76.7 / 74.5 | 3.5 / 3.6 | +1.6 | 167.8 | 97.7 | 1.80 |
| ss_cold | 86.0 / 82.2 | 9.3 / 11.1 | 80.0 / 78.5 | 2.9 / 3.0 | +5.8 | 183.5 | 80.2 | 1.67 |
| ss_hot | 82.3 / 77.0 | 9.7 / 11.5 | 75.5 / 72.5 | 3.0 / 3.2 | +7.0 | 159.6 | 98.5 | 1.81 |
| ff_hot | 84.3 / 79.3 | 13.5 / 16.2 | 74.4 / 72.2 | 3.7 / 3.9 | -3.5 | 152.5 | 110.9 | 1.95 |

The margin costs speed. `signoff sim signoff/alcyra.toml settle1 --corner tt` on the schematic
gives 109.9 / 90.9 ns (integrating / holding), against 76.9 / 75.4 ns for the second round: the
integrating window is now a clean exponential at the lower crossover. This is the third recorded
attempt at settle1 on the folded stage. The noise bench at tt (`signoff sim signoff/alcyra.toml
noise --corner tt`, OTA1 and OTA2 on their working schematics) gives 27.5 uV for OTA1's folded term
against 28.0 uV, because the term comes from the output stage's peak near 40 to 63 MHz, which the
Miller capacitors do not reach. The common-mode crossover fell from 5.2 to 3.5 MHz at tt.

| Item | Figure | Lever |
|---|---|---|
| settle1 | 109.9 ns at tt on the schematic | a faster second stage, so that the drawn cell keeps its margin at the former Miller capacitors: more output-stage transconductance, which the 550 uW leaves no current for, or less capacitance on xn and the output gates (smaller level-shift capacitors with a larger refresh ratio) |
| Noise peak | 1.7 to 2.0 times the 1 MHz density on the schematic, 3.2 on the drawn cell at tt | damp the output stage's local loop with the current buffer |
| Common-mode crossover | 2.9 to 3.9 MHz | as after the second round |

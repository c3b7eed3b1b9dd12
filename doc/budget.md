# Budget of the channel

This budget ties the charge that each OTA moves to its current, its speed and its noise, with the
measured figures of the present stages: the drawn OTA1 of doc/notes ota-07 (third round, 5.2 pF
Miller capacitors, limited slow CMFB path), OTA2 with triode fixed loads (ota-10), and the former
telescopic OTA3 with its bias branches and class-AB idle trimmed for the channel's power. Loop
figures come from `signoff sim signoff/alcyra.toml loopN --corner tt,ss_cold,ss_hot,ff_hot` on the
working tree of commit dea469f (OTA1 on its schematic for loop1 in that configuration, on its
extracted layout in signoff/alcyra_core.toml), noise terms from `signoff sim signoff/alcyra.toml
noise --corner tt` on the same tree with OTA1 extracted (before OTA3's idle trim), and power from
`signoff sim signoff/alcyra.toml power --corner tt`. Charges and kicks are estimates from the
capacitor values.

## Per OTA at tt

| Quantity | OTA1 | OTA2 | OTA3 (former stage) |
|---|---|---|---|
| Integrates in / holds in | p2 / p1 | p2 / p1 | p1 / p2 |
| Charge per side, integrating (estimate) | 4.3 pC | 3.0 pC | 4.5 pC |
| Miller capacitor Cm (current buffer) | 5.2 pF | 3.16 pF | 1.85 pF |
| Tail current (fixed + common-mode part) | 35.0 + 12.5 uA | 30.3 uA | 14 uA + common-mode part |
| Load current per side | 35.5 uA (pair + top source) | 20.8 + 10.5 uA (triode fixed + common-mode loads) | 15 uA |
| Class-AB idle current per side | 6.2 uA | 5.8 uA | 13.2 uA (frozen state of loop3) |
| Supply current with its own bias branches (loop bench) | 97.7 uA (98.7 uA drawn) | 94.4 uA | 68.2 uA |
| Supply current in the channel, tone running (hand run of the power deck, 10 to 20 us) | 123.9 uA | 101.3 uA | 77.9 uA (before the idle trim) |
| Least V_DS - V_DSAT of loads, cascodes, top sources (tt / ss_cold / ss_hot / ff_hot) | 168 / 183 / 160 / 152 mV | 273 / 233 / 217 / 260 mV (pair, common-mode loads, cascodes, tops) | not printed |
| Differential crossover, integrating / holding | 11.5 / 13.8 MHz | 13.8 / 15.7 MHz | 17.4 MHz integrating |
| Common-mode crossover | 3.5 MHz | 11.5 MHz | not printed |
| Output common mode against VCM, loop bench, worst corner | +7.0 mV (ss_hot) | -8.4 mV (ff_hot) | -14.7 mV (ff_hot) |
| Excess white noise over the input pair (power), noise bench | 3.0 | 4.2 | 3.1 |
| In-band term at the pins (after chopping) | 6.4 uV | 8.1 uV | 3.4 uV |
| of which flicker the choppers leave | 5.5 uV | 5.6 uV | no chopper |
| Folded term at the pins | 30.9 uV (drawn cell) | 24.2 uV | 4.7 uV (pins), 7.6 uV (holding) |

The charge of OTA1 is the DAC packet Cd·0.6 V plus Cdamp at the output swing, 2.67 + 1.6 pC per
side at the clip. The excess over the pair is the power of every device's white noise at 1 MHz
over that of the two pair devices, from the per-device `.noise` contributions of the frozen
integrating network. In the channel each OTA draws 7 to 26 uA more than in its loop bench, because
the class-AB stages and the tail CMFB answer every charge packet.

## White noise by device at 1 MHz

Share of each OTA's white output noise power at 1 MHz, noise bench at tt. The former OTAs are
listed from the run of doc/notes/noise-05.

| Devices | Former OTA2 | Former OTA3 (kept) | OTA1 (second round) | OTA2 (ota-08) | Folded OTA3 |
|---|---|---|---|---|---|
| NMOS loads (both sides) | 66.0% | 66.2% | 51.6% | 25.2% | 51.6% |
| Input pair | 33.0% | 33.0% | 33.2% | 19.6% | 32.0% |
| Short common-mode loads | | | | 40.6% | |
| PMOS top sources | | | 11.6% | 10.2% | 15.8% |
| Cascodes, input chopper, the rest | 1.0% | 0.8% | 3.6% | 4.4% | 0.6% |
| Excess over the pair | 3.0 | 3.0 | 3.0 | 5.1 | 3.1 |

The former OTA1 was simulated extracted, so its devices were not named; its excess was 2.7. The device shares of the present OTA2 (triode loads) are in doc/notes/ota-10.

## Totals

| Figure | Former OTAs, tt (noise-05) | First chopped stages (noise-06) | Present stages, tt | Limit |
|---|---|---|---|---|
| OTA terms, root sum | 32.4 uV | 42.2 uV | 41.8 uV | |
| kT/C of the network | 11.5 uV | 11.5 uV | 11.5 uV | |
| Output pins sampled on 2 pF, held 0.54 of the cycle | 3.1 uV | 3.1 uV | 3.1 uV | |
| In-band noise (estimate from .noise) | 34.6 uV | 43.8 uV | 43.4 uV | 20 uV |
| Supply power | 548.5 uW (CI of commit f46d99f) | 546.5 uW, OTA1 on its schematic | see below | 550 uW at tt |

The noise row misses by more than a factor of two. The chopper took the in-band flicker of OTA1 and
OTA2 from 26 to 11 uV in root sum, but the folded white terms of the new stages are larger than the
former ones, because their output stages peak near 30 to 65 MHz (doc/notes/noise-06). The drawn
OTA1 peaks more than its schematic (3.2 against 1.8 times its 1 MHz density in loop1 at tt), so its
folded term rose from 27.5 to 30.9 uV when the channel took the extracted cell. The terms that this
stage must still remove, in the order of their size:

- the folded terms of OTA1 and OTA2 (30.9 and 24.2 uV): damp the output stages' local loops, and
  take OTA2's short common-mode loads out of the differential path (ota-10 found 17.5 uV for OTA2
  with one common device below both loads, but no error amplifier held its common mode over the
  corners);
- OTA3's holding and pin terms (7.6 and 4.7 uV);
- the flicker outside the choppers (5.5 and 5.6 uV), from the top sources.

The terms that the signal scaling and the short output hold of the next stage act on are the
noise gains of OTA1 and OTA2 (2.11 and 2 down to about 1.8), kT/C (about 21% lower in power), and
the held pin terms (OTA3's pin sample and the pins' kT/C, weighted by a hold fraction near 0.2
instead of 0.54).

Power is the other limit. With OTA1 extracted and its Miller capacitors at 5.2 pF, the channel drew
551.98 uW at tt, and 554.48 uW with the present OTA2 and OTA3's vx and vcas branches halved. OTA3's
class-AB replica MNRP was then lengthened from 4 to 5 um. loop3's supply current at tt fell from 71.5
to 68.2 uA with every loop margin above 70 deg, although the output devices' current in the frozen
operating point stays 13.2 uA, so the saving comes from the replica branch and the stage's currents
in the clocked transient, which were not split further. The channel then drew 548.97 uW at tt. The bias branches of the three OTAs
are still their own, so one shared bias generator (E8) remains the lever for the first stages.

## Mid-rail switches and clock load

The transmission gates at mid-rail (the Cdamp and Cin, Cfb, Cc, Cq sampling and reset gates, the
bottom-plate shorts and the output gates) trade on-resistance against the clock power that their
gates draw, C V^2 f = 16.6 uW per pF of gate at 1.8 V and 5.12 MHz. Gate capacitance is estimated
as 8.4 fF/um^2 of channel plus 0.5 fF/um of width for overlap, summed over the switches of the dac,
integrator and biquad cells that the eight phases drive (build/netlists). Power is the power deck
at tt, `signoff sim signoff/alcyra.toml power --corner tt` on the working tree (transistors, core
extracted).

| Switch set | Gate load, all phases | Clock power (estimate) | Power deck at tt |
|---|---|---|---|
| Mid-rail gates NMOS 4/0.15 and PMOS 8/0.35, output gates 2/0.15 and 0.86/0.35 | 812 fF | 13.5 uW | 548.97 uW |
| Present: output gates 8/0.15 and 3.44/0.35 | 851 fF | 14.1 uW | 549.26 uW |
| The same with one VCM gate per Cdamp plate instead of the short | 851 fF | 14.1 uW | 549.74 uW |
| Output gates 16/0.15 and 6.88/0.35, gates at a fixed mid-rail node 8/0.15 and 2/0.35, Cdamp sampling NMOS 8/0.15 | 795 fF | 13.2 uW | 552.30 uW |
| The same with the present output gates | 756 fF | 12.5 uW | 551.96 uW |

The last two sets draw less gate charge, yet the channel drew 2.2 uW more: the power goes
elsewhere than the gates (not split further), so gate load alone does not budget a switch change.
The power row leaves 0.74 uW for any further switch or driver growth.

# Budget of the channel

This budget ties the charge that each OTA moves to its current, its speed and its noise, with the
measured figures of the folded, chopped first stages. Loop figures come from
`signoff sim signoff/alcyra.toml loopN --corner C --schematic` as recorded in doc/notes ota-07
(OTA1, second round) and ota-08 (OTA2). OTA3 is the former OTA3 (telescopic cascode, its ports
renamed); the folded OTA3 of ota-09 was not kept. Noise terms come from
`signoff sim signoff/alcyra.toml noise --corner tt` on the same schematics (doc/notes/noise-06), and
power from `signoff sim signoff/alcyra.toml power --corner tt`. Every figure is on the schematic
of the OTAs. OTA1's layout still draws the former OTA1, so the channel judges OTA1 on its schematic
until it is redrawn. Charges and kicks are estimates from the capacitor values.

## Per OTA at tt

| Quantity | OTA1 | OTA2 | Folded OTA3 (not kept) |
|---|---|---|---|
| Integrates in / holds in | p2 / p1 | p2 / p1 | p1 / p2 |
| Charge per side, integrating (estimate) | 4.3 pC | 3.0 pC | 4.5 pC |
| Miller capacitor Cm (current buffer) | 3.5 pF | 3.27 pF | 1.83 pF |
| Tail current (fixed + common-mode part) | 35.0 + 12.5 uA | 30.3 uA | 17.5 uA |
| Pair current per side / gm | 23.8 uA / about 0.45 mS | 15.1 uA | 8.75 uA / 0.16 mS |
| Load current per side (pair + top source) | 35.5 uA | 20.0 + 11.3 uA (fixed + common-mode loads) | 16.2 uA |
| Top source per side | 11.8 uA | 16.2 uA | 7.4 uA |
| Class-AB idle current per side | 6.2 uA | 5.8 uA | 7.6 uA |
| Supply current with its own bias branches (loop bench) | 97.8 uA | 94.5 uA | 64.0 uA |
| Least V_DS - V_DSAT of loads, cascodes, top sources (tt / ss_cold / ss_hot / ff_hot) | 168 / 183 / 161 / 153 mV | 179 / 148 / 182 / 203 mV | 147 / 152 / 106 / 135 mV |
| Differential crossover, integrating / holding | about 16 / 18 MHz (first round) | 13.7 / 15.6 MHz | 11.3 / 13.4 MHz |
| Common-mode crossover | 5.2 MHz | 13.0 MHz | 8.9 MHz |
| Output common mode against VCM, loop bench, worst corner | +6.4 mV (ss_cold) | -5.4 mV (ss_cold) | -7.9 mV (ff_hot) |
| White noise at 1 MHz at the output, noise bench | 12.9 nV/rtHz | 19.1 nV/rtHz | 23.5 nV/rtHz |
| Excess white noise over the input pair (power) | 3.0 | 5.1 | 3.1 |
| In-band term at the pins (after chopping) | 6.4 uV | 9.7 uV | 4.1 uV |
| of which flicker the choppers leave | 5.5 uV | 7.2 uV | no chopper |
| Folded term at the pins | 28.0 uV | 27.7 uV | 8.2 uV (pins), 13.8 uV (holding) |

The charge of OTA1 is the DAC packet Cd·0.6 V plus Cdamp at the output swing, 2.67 + 1.6 pC per
side at the clip. The excess over the pair is the power of every device's white noise at 1 MHz
over that of the two pair devices, from the per-device `.noise` contributions of the frozen
integrating network.

## White noise by device at 1 MHz

Share of each OTA's white output noise power at 1 MHz, noise bench at tt. The former OTAs are
listed from the run of doc/notes/noise-05.

| Devices | Former OTA2 | Former OTA3 (kept) | OTA1 | OTA2 | Folded OTA3 |
|---|---|---|---|---|---|
| NMOS loads (both sides) | 66.0% | 66.2% | 51.6% | 25.2% | 51.6% |
| Input pair | 33.0% | 33.0% | 33.2% | 19.6% | 32.0% |
| Short common-mode loads | | | | 40.6% | |
| PMOS top sources | | | 11.6% | 10.2% | 15.8% |
| Cascodes, input chopper, the rest | 1.0% | 0.8% | 3.6% | 4.4% | 0.6% |
| Excess over the pair | 3.0 | 3.0 | 3.0 | 5.1 | 3.1 |

The former OTA1 was simulated extracted, so its devices were not named; its excess was 2.7.

## Totals

| Figure | Former OTAs, tt (noise-05) | Present OTAs, tt | Limit |
|---|---|---|---|
| OTA terms, root sum | 32.4 uV | 42.2 uV | |
| kT/C of the network | 11.5 uV | 11.5 uV | |
| Output pins sampled on 2 pF, held 0.54 of the cycle | 3.1 uV | 3.1 uV | |
| In-band noise (estimate from .noise) | 34.6 uV | 43.8 uV | 20 uV |
| Supply power | 548.5 uW (CI of commit f46d99f) | 546.5 uW (539.1 uW with the folded OTA3) | 550 uW at tt |

The noise row misses by more than a factor of two. The chopper took the in-band flicker of OTA1 and
OTA2 from 26 to 12 uV in root sum, but the folded white terms of the new stages doubled, because
their cascode loops peak near 50 to 65 MHz (doc/notes/noise-06). The terms that this stage must
still remove, in the order of their size:

- the folded terms of OTA1 and OTA2 (28 uV each): damp the cascode loop, degenerate the loads, and
  give OTA2 back its 4.9 pF;
- OTA3's holding and pin terms (7.5 and 4.6 uV), whose folded redesign must first lose the same
  peaking;
- the flicker outside the choppers (5.5 and 7.2 uV), from the top sources.

The terms that the signal scaling and the short output hold of the next stage act on are the
noise gains of OTA1 and OTA2 (2.11 and 2 down to about 1.8), kT/C (about 21% lower in power), and
the held pin terms (OTA3's pin sample and the pins' kT/C, weighted by a hold fraction near 0.2
instead of 0.54).

The supply power is met with 3.5 uW to spare, short of the 10 uW aimed at. The bias branches of the three OTAs (about 6 to 10
uA each) are still their own, so one shared bias generator remains a lever for the first stages.

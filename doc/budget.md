# Budget of the channel

This budget ties the charge that each OTA moves to its current, its speed and its noise, with the
measured figures of the present schematics. Currents and loop figures come from
`signoff sim signoff/alcyra.toml loopN --corner tt` (the device currents from the settled transient
of the same deck), noise terms from `signoff sim signoff/alcyra.toml noise --corner tt` and
`--corner ff_hot`, and power from `signoff sim signoff/alcyra.toml power --corner tt`. Charges and
kicks are estimates from the capacitor values and the design review of the first channel.
All of these runs used the schematics with their wire-load estimates, before the core was drawn.
The README gives the figures of CI with the drawn core extracted.

## Per OTA

| Quantity | OTA1 | OTA2 | OTA3 |
|---|---|---|---|
| Integrates in | p2 | p2 | p1 |
| Charge per side, integrating (estimate, plan × 1.6 for OTA2 and OTA3) | 4.3 pC | 3.0 pC | 4.5 pC |
| Kick at the edge (estimate, per side) | 0.24 V | 0.25 V | 0.35 V |
| Miller capacitor Cm (current-buffer) | 3.5 pF | 4.9 pF | 1.83 pF |
| Tail current (fixed + CMFB part) | 33.6 + 20.6 uA | 35.2 + 22.5 uA | 13.7 + 13.4 uA |
| gm1 derived from the crossover, 2π·fc·Cm/β | 0.56 mS | 0.61 mS | 0.25 mS |
| Class-AB idle current per side | 14.9 uA | 12.7 uA | 13.3 uA |
| Supply current with IBIAS (loop bench) | 100.5 uA | 97.8 uA | 70.0 uA |
| Error below 20 mV after the edge (settle deck copies) | 30 to 35 ns | about 25 ns | about 30 ns |
| Differential crossover, integrating / holding | 21.8 / 23.2 MHz | 17.6 / 20.3 MHz | 17.5 / 20.1 MHz |
| Common-mode crossover, integrating | 5.3 MHz | 4.1 MHz | 6.5 MHz |
| In-band noise at the pins, tt (flicker part undivided) | 20.3 uV | 17.6 uV | 3.3 uV |
| Folded wideband noise at the pins, tt / ff_hot | 16.6 / 19.7 uV | 13.9 / 15.7 uV | 7.9 / 9.0 uV |
| Excess white noise over the input pair | not measured | not measured | not measured |

The charge of OTA1 is the DAC packet Cd·0.6 V plus Cdamp at the output swing, 2.67 + 1.6 pC per side
at the clip. The kick is that charge over the capacitance of the virtual ground and the lightly
loaded output, which move together through Cint1 at the edge.

## Totals

| Figure | tt | ff_hot (85 C) | Limit |
|---|---|---|---|
| OTA terms, root sum | 35.6 uV | 37.6 uV | |
| OTA3 holding phase | 10.1 uV | 11.1 uV | |
| kT/C of the network | 11.5 uV | 13.5 uV | |
| Output pins sampled on 2 pF | 5.7 uV | 6.2 uV | |
| In-band noise (estimate from .noise) | 39.1 uV | 41.9 uV | 20 uV |
| Supply power | 542.9 uW | | 550 uW at tt |

ss_hot gives 41.4 uV of in-band noise. The power row is met with 7 uW to spare, so any lever left
for noise or settling must cost almost no static current. The noise row misses by a factor of two,
and the in-band flicker of OTA1 and OTA2 alone exceeds the limit. Quieter loads (larger area,
lower gm) or chopping of the first stages at fs/2 are the levers left, and neither is built.
The common-mode loops cross at 4 to 7 MHz, well below the 15 MHz that the settling tail asks for.

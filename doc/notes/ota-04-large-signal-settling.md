# OTA large-signal settling

OTA1 now uses a wider nulling device and steers less of its tail through the CMFB. MZP and MZN are 4.5 um wide instead of 3.5 um. The tail keeps its 22 fingers, but MPT now has 14 of them and MPTC 8, so the CMFB steers about 17 uA instead of 24 uA. The reduced steering is needed because the wider nulling device alone left 58.6 degrees of common-mode margin at ff_hot. Tail and loads still balance with vcmfb at vref, and the settled output common mode is 0.811 V at tt. OTA2 and OTA3 are unchanged. The change costs 0.6 uA and shortens the integrating window of settle1 by about 40 ns, but every settle bench still misses 80 ns.

## What limits the step

The waveforms come from a copy of the settle1 deck that saves the internal nodes of OTA1. That copy steps differently from the bench, so its settling times are not comparable with the bench figures. Only the shapes are described here.

At the p2 edge the charge of Cd and Cdamp pulls the virtual ground on the INN side down by about 0.4 V within 5 ns. Cint1 is a short at that time scale, so OUTP falls with it and the differential output first moves about 0.45 V the wrong way. The input pair is then fully switched, and the outputs return at the Miller slew rate of the first stage. Each side gets 24 uA into 3.5 pF, about 7 V/us, and this takes until 55 to 60 ns after the edge. When the pair leaves overdrive, xp overshoots by about 0.1 V and the differential output overshoots the final value by about 50 mV. The remaining error of about 25 mV at 80 ns then decays with a time constant of 30 to 40 ns.

The slow tail behaves like a pole-zero doublet of the compensation. With the 3.5 um device the zero sits on the second pole near 7 MHz, below the 17.7 MHz crossover, so any mismatch between them leaves a slow closed-loop pole near the zero. A wider device lowers the resistance of the triode nulling device and moves the zero up. The crossover falls as well, but the slow component shrinks. The output common-mode dip of about 0.27 V during slewing is real, but it is not the main cause of the tail. In the copy of the deck, steering more of the tail through the CMFB brought the output common mode back faster and changed the settling time by less than 5 ns.

## Results at tt

Every figure comes from `signoff sim` at tt with a private configuration that lists all the channel cells, or bias and the three OTAs for the loop benches. The settle benches use the stimulus that holds BIT through the stretched phases. Settling times are given as integrating / holding window.

| Bench | Before | After |
|---|---|---|
| settle1 | 283.0 / 282.7 ns | 242.2 / 275.5 ns |
| settle2 | 261.1 / 169.0 ns | 260.8 / 171.0 ns |
| settle3 | 199.8 / 229.5 ns | 198.4 / 228.3 ns |
| loop1 differential margin | 66.3 deg | 69.1 deg |
| loop1 common-mode margin | 67.5 deg | 69.0 deg |
| loop1 differential crossover, integrating | 17.7 MHz | 12.4 MHz |
| loop2 margins (differential, common mode) | 66.0, 63.2 deg | unchanged |
| loop3 margins (differential, common mode) | 63.6, 64.1 deg | unchanged |
| OTA1 supply current with IBIAS | 83.1 uA | 83.7 uA |

loop2 and loop3 contain only the bias cell and their own OTA, and they were rerun after the change with the same figures. loop1 was also run at the other corners. The figures before the change at those corners are the ones of the loop-bench note and were not rerun.

| loop1 at | Before (differential / common mode) | After (differential / common mode) |
|---|---|---|
| ss_cold | 65.7 / 71.1 deg | 73.0 / 75.0 deg |
| ss_hot | 64.9 / 68.2 deg | 69.4 / 70.8 deg |
| ff_hot | 63.3 / 61.9 deg | 65.7 / 65.6 deg |

The crossover of loop1 at ss_hot is now 10.4 MHz. The settle benches were run at tt only.

## Variants tried

The nulling device was swept in each OTA. The figures are settle / loop at tt.

| OTA | Nulling width | Settling (integrating / holding) | Margins (differential / common mode) | Crossover |
|---|---|---|---|---|
| OTA1 | 3.5 um | 283.0 / 282.7 ns | 66.3 / 67.5 deg | 17.7 MHz |
| OTA1 | 4.5 um | 236.3 / 266.6 ns | 69.0 / 63.3 deg | 12.5 MHz |
| OTA1 | 5 um | 220.3 / 258.6 ns | 66.2 / 59.7 deg | 11.0 MHz |
| OTA1 | 6 um | 202.5 / 247.2 ns | 59.1 / 54.3 deg | 9.6 MHz |
| OTA2 | 4.5 um | 261.1 / 169.0 ns | 66.0 / 63.2 deg | 15.8 MHz |
| OTA2 | 5 um | 224.9 / 234.7 ns | 68.5 / 62.2 deg | 13.5 MHz |
| OTA2 | 5.5 um | 250.6 / 233.6 ns | 68.4 / 60.0 deg | 12.1 MHz |
| OTA2 | 6.5 um | 249.7 / 221.2 ns | 64.1 / 54.9 deg | 10.2 MHz |
| OTA3 | 2 um | 281.8 / 242.7 ns | not run | |
| OTA3 | 2.5 um | 199.8 / 229.5 ns | 63.6 / 64.1 deg | 11.7 MHz |
| OTA3 | 3 um | 263.9 / 246.6 ns | not run | |
| OTA3 | 3.5 um | 290.7 / 235.4 ns | not run | |

OTA2 at 5 um shortens the worse of its two windows from 261 ns to 235 ns, but its holding window grows from 169 ns to 235 ns, so it was not adopted. OTA3 is best at its present width.

Further variants of OTA1 were run on settle1 and loop1 at tt. The first figure of each row is the width of the nulling device, and the steering is 24 uA unless noted. At ff_hot the 4 um row gives 61.4 degrees of common-mode margin and the adopted row 65.6 degrees.

| OTA1 variant | settle1 | Margins | Supply current |
|---|---|---|---|
| 4.5 um, CMFB steers 13 uA instead of 24 uA | 240.6 / 272.6 ns | 69.0 / 72.6 deg | 84.4 uA |
| 4.5 um, CMFB steers 17 uA (adopted) | 242.2 / 275.5 ns | 69.1 / 69.0 deg | 83.7 uA |
| 4 um, CMFB steers 24 uA | 256.8 / 275.2 ns | 69.5 / 66.6 deg | 83.1 uA |
| 4.5 um, output NMOS 10 um with MNR1 2 um | 232.5 / 272.2 ns | 68.8 / 62.0 deg | 83.0 uA |
| 4.5 um, tail and loads doubled | 215.5 / 236.6 ns | 64.1 / 43.6 deg | 131.1 uA |
| 6 um, output devices 30 um | 192.3 / 217.9 ns | 67.0 / 62.1 deg | 92.5 uA |
| 7 um, output devices 40 um | 190.7 / 196.4 ns | 72.4 / 69.0 deg | 104.9 uA |

A stronger output stage lets the zero move up without losing margin, because it also raises the second pole. It is the most effective change found, but it costs 9 to 22 uA in OTA1 alone, and the channel has no margin left in its power budget. In the copy of the deck, a larger level-shift capacitor CB or a shorter output PMOS did not help, and a PMOS output of 40 um against an NMOS of 10 um made the common mode ring.

## What remains

Two effects still hold every stage above 80 ns at these currents. The first is the Miller slew of 55 to 60 ns, which is set by the tail current against the noise-limited Miller capacitor. The second is the settling after the slew, which still leaves about 25 mV at 80 ns in OTA1. A compensation without the doublet (for example current-buffer compensation of the Miller capacitor, which also removes the step across the nulling device when the slew ends) or a tail that is boosted only while the pair is overdriven are the candidates left. Neither was tried. OTA2 at 5 um and a stronger output stage in OTA1 are ready to adopt once the holding window of settle2 or the power budget allows them.

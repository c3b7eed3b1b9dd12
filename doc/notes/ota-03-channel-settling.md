# OTA settling in the channel misses 80 ns

With the second-cut OTAs every settle bench fails at tt. The limit is 80 ns to 0.1 % of the integrating step, measured from the clock edge.

| Bench | Integrating | Holding | Error at 80 ns, integrating |
|---|---|---|---|
| settle1 | 300 ns | 866 ns | 37 mV of a 220 mV step |
| settle2 | 261 ns | 171 ns | 37 mV of a 51 mV step |
| settle3 | 197 ns | 233 ns | 18 mV of a 41 mV step |

The holding figure of settle1 comes from a glitch of about 0.4 mV at 662 ns and 858 ns, late in the stretched phase. Apart from those glitches that window is inside its band after about 200 ns. Another step source (the BIT pattern keeps running) is a likely origin, but it was not traced.

## What the waveforms show

Internal nodes of OTA1 were saved in a copy of the settle1 deck, with an earlier sizing of this cut (nulling device 7 um, single CMFB mirror) that settled like the final one. At the start of p2 both virtual grounds fall together, by 0.6 V and 0.3 V, so the step carries a common-mode kick of about -0.45 V on top of the differential one. The outputs follow through Cint1, and OUTP of OTA1 reaches -0.1 V. The first-stage node xp is pulled below ground, vcmfb falls from 0.82 V to 0.36 V, and MNC turns off. The stage then recovers with a common-mode ring near 6 MHz, which is the common-mode crossover, and the differential output carries part of that ring until about 200 ns. All three stages show the same ring.

Between phases the virtual grounds of OTA1 sit at 0.66 to 0.71 V instead of VCMI, and its output common mode at 0.86 to 0.90 V instead of 0.8 V. In the loop bench, where the input capacitors see no charge, the same OTA settles at 0.80 V.

## Likely cause

The small-signal loops are not the limit. The first cut, with 39 degrees of differential margin, gave 237 ns for settle1, and the second cut with 66 degrees gives 300 ns. On that earlier sizing (241 ns), doubling the tail of OTA1, steering the whole tail through the CMFB, or doubling the CMFB mirror gave 259, 304 and 279 ns.

The common-mode charge that each phase delivers to the virtual grounds is the likely cause. Cdamp samples the output common mode of 0.8 V against VCMI at 0.5 V, and the references center on 0.8 V, so both packets carry common-mode charge as well as signal. With the output briefly floating, about 3 pC per side on roughly 9 pF of input capacitance gives a kick of the observed size. This estimate was not checked by simulation. The CMFB can only correct it by steering half of the tail into the Miller capacitors, which gives a common-mode slew rate of about 3.4 V/us in OTA1.

## What would fix it

Two directions remain, and neither was tried.

- Make the packets common-mode neutral in the DAC and the integrator, for example by resetting the output side of Cdamp to VCM rather than VCMI.
- Give the OTA a common-mode path that acts on the output stage, so the class-AB devices return the common-mode charge instead of the tail.

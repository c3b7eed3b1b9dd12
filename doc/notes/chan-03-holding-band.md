# Settling band in the holding phase

The settle benches time both phases of a stage. In the holding phase an OTA only recharges the
next stage's sampling capacitors and nets almost no step, so a band of 0.1% of the phase's own
step shrank to fractions of a microvolt and no real amplifier could meet it (settle1 with ideal
OTAs failed with a band of 0.8 nV).

The band of every phase is now 0.1% of the stage's integrating step (settle_post.py
--step-from integrating), which is the largest per-cycle step of that stage.

The first settle stimulus also kept its bit pattern running through the stretched phases, so the
DAC switched its reference plates in the middle of the stretched p1 and OTA1's held output showed
0.4 mV steps at the bit edges (the holding window of settle1 read 866 ns). The modulator never
changes BIT inside a phase, so benches/settle.inc now holds the measured cycle's bit from the end
of its p1 onwards (bit_hold in each settle deck).

## Start level of the step

The step that sets the band must run between two settled levels. In the first stimulus the
integrating window of settle1 followed a regular 97 ns p1, in which OTA1 had not settled from the
cycle before, so the value at the window's start was still moving (about 3.5 mV/ns over the last
2 ns before the edge). The step from that value was 0.2409 V, 35% larger than the 0.1788 V between
settled levels, and the band was that much too wide.

benches/settle.inc now stretches three phases after the measured cycle: p1, p2 and p1, each 1 us
long. The first stretched phase only lets every stage settle. settle_post.py takes the step's
initial level from the mean of the last 10% of that settled phase (--level-from START:END) and
refuses it when it still moves by more than the band there. The settling time still runs from the
clock edge that starts each window.

| Bench | Phase before the integrating window | Integrating window | Holding window |
|---|---|---|---|
| settle1, settle2 (integrate in p2) | first stretched p1 | stretched p2 | second stretched p1 |
| settle3 (integrates in p1) | stretched p2, the holding window | second stretched p1 | stretched p2 |

The post lines in signoff/alcyra.toml hold these windows in absolute seconds, and
tests/test_settle_post.py checks them against each deck's measured cycle and the stretch.

Every figure below comes from `signoff sim signoff/alcyra.toml settleN --corner tt` on the
schematics. The first column is the previous commit (old stimulus, band from the edge value, clock
generator with the 1.6 um line). The second column has the new stimulus and band and the 1.9 um
line, whose dead time is 1.8 ns longer at tt and counts in every settling time, because the
windows start at the clock edge. Settling times are integrating / holding window.

| Bench | Step, before | Step, after | Settling, before | Settling, after |
|---|---|---|---|---|
| settle1 | 0.2409 V | 0.1788 V | 242.2 / 275.5 ns | 260.3 / 293.1 ns |
| settle2 | 0.0516 V | 0.0523 V | 260.8 / 171.0 ns | 261.2 / 168.2 ns |
| settle3 | 0.0415 V | 0.0417 V | 198.4 / 228.3 ns | 200.1 / 233.1 ns |

Only settle1 had a moving start. settle2 and settle3 change by less than 5 ns. The longer dead
time and the different state after a stretched p1 both enter there, and they were not run apart. Every bench still misses
80 ns with the present OTAs, and settle_post.py exits non-zero when a window settles after the
97 ns phase, so the rows stand as not measured rather than missed.

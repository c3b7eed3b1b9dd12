# Quieter loads and what the noise row still needs

OTA1's NMOS loads were tried at four times their area with the same W/L (L = 4 um, W = 42 um, and
the reference diode MNREF at W = 3 um, L = 4 um to keep the mirror ratio). The noise bench at tt
(`signoff sim` with a private configuration that changes only those devices) gave 35.4 uV for the
channel against 39.1 uV, with OTA1's in-band part at the output down from 20.3 uV to 11.6 uV and
its folded part unchanged at 16.5 uV. The same loads made settle1 4 ns slower (91.0 ns), so they
were not kept (doc/notes/ota-06-cascode-bias.md). This is the third recorded attempt at the noise
row, after the first-cut OTAs (noise-01) and the redesigned OTAs with the corrected estimate
(noise-03, ota-05).

## What is left once the flicker is gone

Take the terms of doc/budget.md at tt and set every in-band flicker term to zero. The folded white
noise of the three OTAs (16.6, 13.9 and 7.9 uV), OTA3's holding phase (10.1 uV), the kT/C of the
network (11.5 uV) and the pins (5.7 uV) still sum to 28.2 uV, against 20 uV. Two levers remain.

- Remove the excess white noise of design review D2. If each OTA made only its input pair's noise
  (a factor of about 3 less in power), the folded and holding terms would fall by about 1.7 and
  the sum to about 19.4 uV at tt and about 21 uV at 85 C, still over the limit at the hot corners
  before any flicker is counted.
- Raise Cm. The folded terms scale as kT/Cm, and keeping the crossover then needs gm, and so the
  first-stage current, to rise in proportion. Halving the folded power doubles about 140 uA of
  first-stage current, about 250 uW more than the 542.9 uW the channel draws at tt, against the
  550 uW limit.

Meeting 20 uV at the hot corners therefore needs both quiet loads with chopping of the first
stages at fs/2 (to remove the flicker) and part of the Cm increase, which the power row does not
leave room for. The row stays in signoff/pending with its best figure from CI.

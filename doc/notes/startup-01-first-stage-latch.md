# Start-up of the folded first stage

The start-up row asks every OTA's output common mode to stay within 10 mV of VCM, as a mean over
each clock cycle, from 20 us after the supply ramp. With the folded, chopped OTA1 (doc/notes ota-07)
no corner met it. This note is the first recorded attempt on the new stages.

## What the record showed

The CI run of commit 1b997bf ended its start-up record 22 us after the ramp with OTA1's common mode
still jumping between the rails at tt, ss_cold and ss_hot. A copy of the tt deck, run by hand with
OTA1's inner nodes saved, shows a relaxation between two latched states.

| State | Outputs | Fold nodes fn, fp | Cause |
|---|---|---|---|
| low | at VSS | at VDD | the load gate vbn starts from 0 V and reaches its level only after about 4 us, because MPL (1.5 uA) charges the 3.4 pF MOS capacitor and the load gates. Until then the pair outruns the loads, the fold nodes rise past what the NMOS chopper passes, and the cascodes turn off |
| high | at VDD | near VSS | the outputs leave the low state with a full-swing step, Cint1 carries it to the virtual grounds, and the PMOS pair turns off with its gates above 1.8 V |

The low state releases the high one. When the outputs jump up, the sensed common mode vcmfb rises to
about 1.2 V, and the slow common-mode path MNS, sized to carry 0.51 uA at balance, then sinks about
40 uA from vbn. vbn falls from 0.92 to 0.10 V in 150 ns, the loads turn off, and the stage is back
in the low state. It stayed in this cycle for the whole record at three corners.

## Fix

MNS now has a source limiter, MNSL, a copy of the vref diode MNR (W = 9 um, L = 1 um), whose gate is
vref. It lets MNS sink at most about 1.1 uA, so vbn can fall only about 0.14 V/us and the load gate
is never emptied by one overshoot. At balance MNSL carries MNS's 0.51 uA in weak inversion with
about 16 mV across it, so MNS widens from 3.8 to 7 um to keep its gate, and with it the output
common mode, where it was. loop1 at tt gives these figures (hand runs of the deck that
`signoff sim signoff/alcyra.toml loop1 --corner tt` wrote, with OTA1's netlist edited).

| MNS / limiter (W, um) | Output common mode (mV) | vcmfb (mV) | Supply (uA) | Least headroom (mV) |
|---|---|---|---|---|
| 3.8 / none (former) | 802.1 | 440.4 | 97.8 | 167.6 |
| 3.8 / 9 | 819.2 | 457.5 | 103.2 | 159.0 |
| 3.8 / 27 | 807.2 | 445.7 | 99.4 | 165.2 |
| 3.8 / 54 | 804.4 | 443.0 | 98.6 | 166.3 |
| 6 / 9 | 805.5 | 443.9 | 98.9 | 165.8 |
| 7 / 9 (kept) | 801.6 | 440.0 | 97.7 | 167.8 |
| 4.75 / 18 | 801.6 | 440.0 | 97.7 | 168.0 |

A limit of 2.2 uA (4.75 / 18) still let the stage relax three times before it held at tt, and
6.6 uA (3.8 / 54) relaxed through the whole 12 us record, so the limit is kept near 1.1 uA.

## Figures

Copies of the start-up decks of the CI run of commit 1b997bf at each corner, with the kept OTA1 and
a 16 us record (14 us after the ramp), run by hand. The table gives the time after the ramp from
which each common mode stays within 10 mV, and the last cycle's mean, both from the cycle means that
the row's post script takes.

| Corner | OTA1 | OTA2 | OTA3 | Row inside the record |
|---|---|---|---|---|
| tt | 6.05 us, -3.7 mV | 6.84 us, -1.9 mV | 6.05 us, -4.4 mV | met, 6.84 us |
| ss_cold | not within, +12.9 mV | not started, +819.5 mV | not started, +819.4 mV | missed |
| ss_hot | 6.45 us, -1.3 mV | back within 10 mV only in the last cycle, -6.6 mV | 13.48 us, +6.8 mV | not shown |
| ff_hot | 7.03 us, -8.5 mV | 0.20 us, -3.3 mV | not within, -19.7 mV | missed |

With the Miller capacitors of OTA1 raised to 5.2 pF for the drawn cell's margin (doc/notes ota-07,
third round), `signoff sim signoff/alcyra.toml startup --corner tt,ss_cold -j 2` on the schematics
gives 7.03 us at tt and no figure at ss_cold, where OTA1 ends 12.2 mV above VCM and OTA2 and OTA3
are still at VDD (+819.5 mV), as in the hand runs.

OTA1 no longer latches at any corner, and tt meets the row. Three causes are left:

- At ss_cold OTA2 and OTA3 sit with both outputs at VDD for the whole record, as in the CI run
  before the fix, and at ss_hot OTA2 leaves that state only about 13.5 us after the ramp. The
  biquad's loop holds both stages there once both have clipped.
- At ff_hot OTA3's common mode stays 20 mV below VCM through the whole cycle, as it did in the CI
  run before the fix. It is a static error of OTA3's CMFB in the channel, not a kick.
- At ss_cold OTA1's common mode sits 13 to 16 mV above VCM outside the p2 edge, where the DAC
  packet moves it by about 100 mV for a few nanoseconds.

The row stays open. The biquad's clipped state at slow corners and the static common-mode errors
of OTA1 and OTA3 are the next levers.

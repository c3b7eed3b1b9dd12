# The channel benches with the drawn, chopped OTA1 outran their time-outs

## What failed

The CI run of the drawn, chopped OTA1 (commit d0eea32) failed on the channel's spec rows after
6262 s. Its printed part did not name the row. Hand runs of the tone decks that signoff wrote in
the clean-clone `.ci/run` of commit fec94cf (same circuits; three runs at once on 8 cores, each
with one thread) took about 61 minutes each, against the tone bench's time-out of 45 minutes, and
the tone also misses the function row at ff_hot (doc/notes/chan-08). The power and full-scale
decks, at the default time-out of 30 minutes, ran close to it: the power run of that CI took about
25 minutes.

## Where the time goes

A 4 us run of the tone deck at tt (the same decks, `rusage all`):

| OTA1 in the deck | Run time | Accepted / rejected points | Matrix load |
|---|---|---|---|
| extracted by signoff (289 transistor instances) | 105.5 s | 9015 / 2504 | 75.3 s |
| its schematic (one instance per device) | 63.3 s | 8949 / 2469 | 43.0 s |
| schematic, `method=gear` | 76.7 s | 11408 / 3347 | |

The extracted OTA1 draws every finger as a device: 64 pair fingers, 58 load fingers of 0.55 um,
38 tail fingers and 20 dummies. Device evaluation is about 70% of the run, so the drawn cell costs
the channel about two thirds more per time point than its schematic. The runs take about 433
points per clock cycle: about 275 in the 20 ns after each of the two phase edges and about 150 in
the flat parts, where the 1 ns step of `tran 1n` limits them. A 4 ns maximum step cut a 15 us run
only from 466 to 425 s, so the flat parts are mostly held by the truncation error, and gear
integration takes more points than the trapezoidal rule.

## Tried and not kept: Magic's merged extraction

The same Magic extraction as signoff's, with `ext2spice merge conservative`, gives the same devices
(the same total width between the same nets) and the same 2.95 pF of parasitic capacitance in 85
instead of 289 transistor instances, and cuts the 4 us run from 105.5 to 85.8 s. It was not kept:
the merged devices carry the drain and source areas of one finger times M, and the power row at tt
moved from 548.97 uW (CI of fec94cf) to 550.65 uW (`signoff sim signoff/alcyra.toml power --corner
tt`), over its 550 uW limit.

## Fix

First the tone bench got 100 minutes (now 150, for the in-band tone of doc/notes/chan-09), and the
power and full-scale benches 45. The clean-clone `.ci/run` of commit 0c43fa1 then passed in 6160 s
on 8 cores. The in-band tone of doc/notes/chan-09 runs two halves of 131 us at every corner with
`.options trtol=1`, and the CI of commit 8c75381 ran past 7200 s: its tone runs started 77 to 84
minutes into the run.

The channel benches now read OTA1 as `make extracted` writes it: signoff's Magic extraction of the
drawn cell, with scripts/merge_fingers.py joining the fingers that share model, gate, bulk,
drain-source pair, width and length into one instance with `mult` and `m` equal to their count, the
finger's own width and length, and the fingers' mean drain and source areas and perimeters (a finger
drawn with drain and source swapped counts with its areas swapped). The kit's subcircuit computes
its width-dependent threshold terms per instance and scales its mismatch by the total area
`l*w*mult`, so one instance of k fingers stands for the k fingers; `nf` would change the width
terms and is not used. The drawn core's sign-off (signoff/alcyra_core.toml) keeps the per-finger
extraction. tests/test_merge_fingers.py covers the merge and its refusals of garbled input.

| Run, tt | Every finger (289) | Merged (85) |
|---|---|---|
| Tone deck, first 6 us, hand run alone | 210 s | 110 s |
| Supply current in that run | 432.569 uA | 432.538 uA |
| Per-cycle mean of OUTP-OUTN in that run | | within 32 uV (14 uV rms) of every finger |
| Power row, `signoff sim ... power --corner tt` | 549.26 uW | 549.25 uW |
| loop1 row, `signoff sim ... loop1 --corner tt` | pm_diff1 70.9 deg, pm_cm1 76.7 deg | the same |

The power deck of 48.9 us ran in 13.8 minutes beside pytest, about 17 s per simulated microsecond
against about 29 before.

The clean-clone `.ci/run` of commit 3011fe3, the first with the merged fingers, passed (exit 0) in
5445 s on 8 cores. Its tone corners started 37 to 42 minutes into the run and took 44 to 49 minutes
each, two halves at once beside the start-up and full-scale decks; the spec check of
signoff/alcyra.toml took 5140 s of it. Its tone at tt gave the same 76.34 dB as the signoff sim of
the kept circuit with every finger drawn (doc/notes/chan-09).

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

## Tried and not kept: fingers merged in a project extraction

signoff takes a project's own extracted netlist (`extracted = "path"` on a cell). The same Magic
extraction as signoff's pex, with `ext2spice merge conservative`, gives the same devices (the same
total width between the same nets) and the same 2.95 pF of parasitic capacitance in 85 instead of
289 transistor instances, and cuts the 4 us run from 105.5 to 85.8 s. It was not kept: the merged
devices carry the drain and source areas of one finger times M, and the power row at tt moved from
548.97 uW (CI of fec94cf) to 550.65 uW (`signoff sim signoff/alcyra.toml power --corner tt`),
over its 550 uW limit. The power row has too little margin for a change of extraction to be judged
on it.

## Fix

The tone bench gets 100 minutes, and the power and full-scale benches 45. The clean-clone `.ci/run`
of commit 0c43fa1 then passed (exit 0) in 6160 s on 8 cores, against the 45 minutes asked of it;
its tone runs started about 45 minutes into the run. signoff/pending records the CI time. The levers
left are a drawn OTA1 with fewer, wider fingers (the 0.55 um load fingers and the 10 um pair
fingers), which cuts device evaluations without changing any extraction, and a power row with
enough margin to take the merged extraction.

# Shorter starts for the channel benches

With the core drawn, CI took 3422 s on 8 cores. signoff starts the runs of each row in the order of
the rows, so the four tone runs (about 36 minutes each) started only after the noise, settle,
loop, power and offset runs had left a core free, 1039 s into the sign-off. Four changes cut the
work ahead of the tone and the tone itself. Every figure below comes from hand runs of the decks
that signoff wrote in that CI run (extracted core, before OTA1 was redrawn) or from `signoff sim`
at tt, as named.

## Modulator clock

The co-simulated modulator took its clock through an adc_bridge on the analog clock. A digital
clock from a d_source vector file (build/rtl/clock.vec, written by scripts/clock_vectors.py) with
its edges where the analog clock crosses VDD/2 gives the same bits: over the first 10 us of the
tone at tt the per-cycle means of the two runs differ by at most 1.06 uV, and the run takes 146 s
against 205 s. The number of time points is the same, so the saving comes from the bridge's own
evaluation at each point.

## Offset

The offset bench averaged cycles 40 to 64 after a start at the common mode. That is not settled.
A 150-cycle hand run of mismatch sample 3 at tt shows the output rising to about 14 mV after 30
cycles and settling to -0.57 mV only after about 100 cycles, where the 64-cycle run had reported
5.20 mV. Each sample's own OTA offsets start the filter from zero, and the slowest pair of filter
poles carries the response for about 70 cycles. Tying each CMFB input to its reference in the
operating point (benches/cmfb_start.inc) removes a common-mode dip to about 0.23 V in the first
cycles and shortens the run time by about 30%, but not the differential response. The bench
therefore runs 96 cycles and averages the last 24, which is within 0.05 mV of the 150-cycle value
of sample 3 (`signoff sim signoff/alcyra.toml offset --samples 3`: -1.97, -1.50 and -0.62 mV for
samples 1 to 3, against 0.29, 3.43 and 5.20 mV from the old bench).

## Settling

The settle benches ran 60 cycles of density -0.6 at reltol = 1e-4 before the step, which is why
they cost 325 to 470 s a run at tt. Their stage outputs now start at the settled levels of density
-0.6 (read at cycle 55 of a run at tt; the differential levels move by under 2 mV between tt,
ss_cold and ff_hot, because capacitor ratios set them), with the CMFB tie above, and the step comes
after 20 cycles. With KLU, `signoff sim signoff/alcyra.toml settle1 settle2 settle3 --corner tt`
gives 91.2, 100.8 and 82.8 ns against 92.5, 100.6 and 82.9 ns from the 60-cycle benches in CI, in
91, 163 and 179 s against 325, 470 and 432 s.

## Solver and device count

The full-scale bench runs under KLU: 515 s against 735 s at tt, and the same 0.79597 V to 1 uV.
OTA1's input pair and cascodes are drawn with 20 um fingers, which cuts the extracted OTA1 from 294
to 218 MOSFETs (doc/notes/layout-03-ota1.md). The current mirrors keep their finger widths,
because wider fingers there move OTA1's current and output common mode.

## CI with the model, match, logic and flow benches

With the model and match benches ahead of the tone in row order, `.ci/run` on a clean clone of
commit f46d99f took 2817 s. The tone runs started 1077 to 1187 s into the channel's sign-off and
took about 1460 s each. Ahead of them the model bench took 337 to 799 s a corner, the match bench
about 300 s, the noise bench 131 to 557 s and the 20 offset samples about 120 s each. At ss_cold
every stage of the noise bench, and at ff_hot one, still drifts after 60 cycles and gets its
200-cycle run, in the noise bench and again in the model bench's own noise estimate. After that
run, `make test` ran pytest and signoff/alcyra_core.toml (on one core) beside
signoff/alcyra.toml for one CI run (commit bca7571, 3053 s, exit 0). The contention in the first minutes moved
the tone runs' start to 1233 to 1325 s, later than before, so `make test` runs them in turn again.
The next levers are the noise bench's slow common-mode settling at ss_cold, which costs the
200-cycle runs, and the offset samples.

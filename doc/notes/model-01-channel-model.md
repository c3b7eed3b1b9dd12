# Channel model

The real-number model (model/alcyra_model.sv, driven by model/model_tb.sv in Icarus) follows the
charge at each OTA's virtual ground, per side and per phase. In every phase it solves the islands
of the OTA that moves charge: the integrating capacitor to the own output, the switched capacitors
that join the virtual ground with their far plates at a fixed voltage or on a floating node of
shorted bottom plates, and the virtual ground's wire load to ground. The OTA gives the outputs
VCM +- A(VGN - VGP)/2 with an ideal common mode. Each phase then ends short of its final value by
the shortfall that the block runs gave for a step of that size, and the island keeps the charge
that the output and the virtual grounds hold at that moment. The sampled outputs carry the
holding-phase shortfall, which comes from the load that was reset to the common mode.

| Phase | OTA1 | OTA2 | OTA3 |
|---|---|---|---|
| p1 | holds, sampled by Cdamp (opposite output) and Cin | holds, sampled by Cc (opposite output) | integrates Cc and Cq |
| p2 | integrates Cd (floating DAC plates) and Cdamp | integrates Cin (floating plates) and Cfb | holds, sampled by Cq (opposite output) and Cfb |

The pins follow OTA3 through p1 and hold its last value through p2. The per-cycle mean takes the
p1 part as an exponential approach that leaves the measured shortfall at the end of the phase.
Jitter changes the lengths of p1 and p2 by the difference of two edges, each with a seeded 1 ns
rms sequence, which scales the shortfall with the last time constant of the settling and moves
the point where the pins stop following OTA3. Noise is added to the per-cycle mean as two seeded
sequences, white with the folded in-band part of the estimate and 1/f with its in-band part.

## Parameters

scripts/model_bench.py, a command bench with every channel cell, takes all parameters at the
corner being judged:

| Parameter | Source |
|---|---|
| Capacitors and virtual-ground wire loads | $SIGNOFF_NETLIST, as the noise bench reads them (extracted where drawn) |
| OTA DC gains | the loop1 to loop3 decks, run by the bench (gain_db) |
| Shortfall against step, both phases, and its time constant | one channel run at reltol 1e-4 with four stretched triplets (p1, p2, p1 of 0.3 us) at cycles 21, 30, 41 and 45 of the settle benches' stimulus |
| In-band noise, white and flicker | scripts/noise_bench.py at the same corner |

The bench writes model_params.txt in its run folder with the noise terms. `make model` runs the
model alone from model/params_tt.txt, a copy of that file from a named run at tt.

## Figures

The record holds 65,536 cycles of a -6 dBFS tone in bin 13 (1.02 kHz) after 4,096 cycles of
start. model.sndr_db is its in-band SNDR with noise, model.jitter_loss_db the loss when the same
record runs with jitter, and model.gd_flat_pct the spread of the group delay from DC to 20 kHz in %
of its low-frequency value. The group delay comes from the difference of two runs of 4,096 cycles,
an alternating bit pattern with and without one bit flipped, so the shortfalls of both runs are
alike and the difference is the channel's response to one packet.

In the CI run of commit f46d99f (extracted core) the model gave 76.7 / 75.4 / 73.9 / 76.8 dB SNDR
at tt / ss_cold / ss_hot / ff_hot with the noise estimate, 0.006 / 0.95 / 0.063 / 0.0003 dB of
jitter loss and 0.09 / 0.65 / 0.49 / 0.28% group-delay spread around 5.6 us, with OTA gains near
77.6, 70.2 and 70.5 dB. The noise (37.6 to 41.4 uV) sets the SNDR; without noise the model gave
91.7 dB at tt in an earlier run on the same netlist. The jitter loss is large only at ss_cold,
where the stages do not settle within their phase (settle1 and settle3 take 147 and 163 ns there),
so a moved edge moves a large shortfall. It is taken from the in-band power of the difference of
the two records, which share their noise, added to the clean record's noise and distortion. The
smallest measured steps of OTA3 (under 2 mV, with shortfalls near 0.5 mV) are scaled to zero at
zero step, and the kicks of Cc and Cq that move OTA3 while its output barely moves are taken as if
they came from the net step.

## Match

scripts/match_bench.py runs the 200-cycle bitstream of tests/cases/match_bits.txt (a -6 dBFS tone
with a period of 200 cycles, written by scripts/match_bits.py from the modulator RTL) on the
channel from rest, follows it with four stretched triplets for the model's settling tables, and
runs the model on the same bits at the same corner without noise or jitter. match.error_pct is
the rms difference of the per-cycle means in % of the 0.8 V full scale. `signoff sim
signoff/alcyra.toml match --corner tt` first gave 0.137%, against 1.14% and 0.90% with the model
one cycle early or late, so the two line up cycle for cycle. At ss_cold the model was 0.99% off,
with 0.46% for the model one cycle late: the pins follow OTA3 through p1, and its slow approach at
ss_cold is not exponential. The block run now also measures what OTA3's mean over p1 lacks of its
settled level, and the model takes the pins' p1 mean from that table. In the CI run of commit
f46d99f the match is 0.07 / 0.79 / 0.26 / 0.17% at tt / ss_cold / ss_hot / ff_hot.

## Limits of the model

The common mode is ideal, so the CMFB's own settling and its offsets under mismatch are not in the
model, and neither are charge injection and clock feedthrough, which the transistor benches hold.
The shortfall tables come from four steps per OTA and phase. Between them the shortfall is
interpolated in the step size, which does not tell a kick that moves an OTA's inside from a step
of its output.

## Planted circuit fault

tests/faults/ota2_miller_cap_default_multiplier.patch leaves OTA2's compensation capacitors CMN
and CMP at the symbol's default MF=1 instead of 3. signoff catches it in the loop2 bench, whose
CMFB loop falls to 25 to 33 deg (`signoff sim signoff/alcyra.toml loop2 --corner tt,ff_hot` on a
patched copy). The fault also moves the model: on the same patched copy, `signoff sim
signoff/alcyra.toml model --corner tt` gave 76.9 dB SNDR, 0.024 dB jitter loss and 0.80%
group-delay spread, against 77.4 dB, 0.005 dB and 0.11% without it, because OTA2's settling
shortfalls and the noise bench's OTA2 network change with its compensation.

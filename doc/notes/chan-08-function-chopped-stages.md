# The chopped first stages leave an in-band residual in the transistor tone

## Figures

Hand runs of the tone decks that signoff wrote in the clean-clone `.ci/run` of commit fec94cf (the
same circuits as now: OTA1 drawn and extracted, OTA1 and OTA2 chopped at fs/2), post-processed by
scripts/tone_post.py as the tone bench does:

| Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| function (tone.sndr_db), choppers running | 82.1 dB | 80.1 dB | | 79.8 dB |
| the same, clean-clone `.ci/run` of commit 0c43fa1 | 82.1 dB | 80.1 dB | 72.4 dB | 79.8 dB |
| the same deck at tt with CH tied to VDD and CHB to VSS in both OTAs | 98.2 dB | | | |
| former, unchopped stages (CI of commit f46d99f) | 99.3 dB | 88.5 dB | 98.3 dB | 94.4 dB |

The ss_hot deck was not run by hand; the CI run gave the same figures as the hand runs. The tone came out at -6.47 dBFS in every run, so the noiseless
record holds an in-band residual near -88.6 dBFS at tt and -86.3 dBFS at ff_hot while the choppers
run, and near -104.7 dBFS at tt with them held.

## Cause

Holding the choppers gives back 16 dB at tt, so the residual comes from the chopping itself, not
from the new stages' settling. The suspected mechanism, not measured: a chopper at fs/2 multiplies
what passes it by (-1)^n. Anything in
the stage that depends on both the chopper's state and the signal, such as a settling error or a
switch's charge injection that differs between the two states, multiplies the bit stream by (-1)^n,
and that moves the modulator's quantization noise, which is largest near fs/2, down to DC. These
runs do not show which chopper (OTA1's or OTA2's) or which effect carries it; that is the next
measurement, for example one chopper held at a time, and the charge each toggle leaves on the
virtual ground for each bit.

The start-up decks of the same CI run show an effect with the chopper's period. OTA1's output
common mode, averaged over each clock cycle after the ramp, alternates from one cycle to the next:
-17.8 and +10.5 mV at tt, +6.4 and -18.7 mV at ss_hot, -20.2 and +10.5 mV at ff_hot, steady over
the last eight cycles of the record. The deck feeds the modulator silence, whose bit pattern may
alternate with the same period, so the start-up deck of that run at tt was run again by hand with
CH tied to VDD and CHB to VSS in both OTAs: OTA1's per-cycle common mode then stays between -3.1
and -2.6 mV, and the row is met in 7.23 us. So one chopper state shifts OTA1's output common mode
by about 28 mV against the other, which is a state-dependent operating point of the kind that can
fold the bit stream's noise into the band. The start-up row, which asks every per-cycle mean to
stay within 10 mV of VCM, misses at tt with the choppers running.

## State

The function row misses at ss_hot by 7.6 dB and at ff_hot by 0.2 dB, and is met by 0.1 dB at
ss_cold. It stands in signoff/pending as the first recorded attempt on the chopped stages. The
choppers stay, because they hold the in-band flicker of OTA1 and OTA2 that the noise row needs (doc/notes/noise-06).

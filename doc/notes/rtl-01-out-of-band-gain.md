# Modulator overload at full scale

## Symptom

With the NTF synthesized for an out-of-band gain of 1.5, the modulator overloaded on legal PCM input. Full-scale PCM is 0.6 of the feedback level, and the bit-exact loop model gave these stability resets in 65536 clocks:

| Input | Resets |
|---|---|
| DC at +full scale | 94 |
| DC at -full scale | 37 |
| 78 Hz sine at 0 dBFS | 1 |
| 1.25 kHz sine at 0 dBFS | 1 |
| 1.25 kHz sine at +3 dBFS, clipped at full scale | 6 |
| 78 Hz sine at +3 dBFS, clipped at full scale | 29 |

The 0 dBFS tones at 4.8 kHz and 15 kHz that the synthesis script checked at the time stayed stable, so the problem was not caught.

## Cause

The fifth-order loop with a gain of 1.5 is stable only up to a DC input of about 0.57 of the feedback level. In floating point without state clipping the loop diverges at 0.58. A slow tone at full scale dwells near its peak long enough to behave like DC. Tighter state clipping did not help.

## Fix

The NTF is now synthesized for an out-of-band gain of 1.4, and each coefficient uses up to four power-of-two terms, because with three terms a1 was 2.5 % off at this gain. The input scale of 0.6 is unchanged. The synthesis script runs every in-band stress case below at each run and refuses to write the package when any of them overloads.

| Figure | Gain 1.5 | Gain 1.4 |
|---|---|---|
| In-band NTF power gain | -125.9 dB | -118.3 dB |
| RTL SQNR, -6 dBFS at 7.5 kHz, 20 kHz band, 65536 clocks | 143.6 dB | 138.7 dB |
| Resets on DC at either full scale, 65536 clocks | 37 to 94 | 0 |
| Resets on 19.5 Hz to 20 kHz sines at 0, +3 and +6 dBFS, clipped | 0 to 126 | 0 |
| Resets on in-band noise at 0 and +3 dB peak, 262144 clocks | not run | 0 |

The largest state stays below 0.65 of the feedback level in these cases, against a clip level of 1.6. A full-scale square wave at fs/16 still triggers the stability reset. That input lies far out of band and cannot come from an interpolated audio stream, and the tests use it to exercise the reset.

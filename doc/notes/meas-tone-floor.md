# Resolution of the tone measurement

The tone bench judges the SNDR from 2048 per-cycle means of the output pins (fs = 5.12 MHz, tone in bin 3 at 7.5 kHz, band edge at bin 8). With only eight bins in the band, the window and the way the tone is removed set how far below 80 dB the measurement can see. This note gives that floor, so that you know how much of a measured SNDR belongs to the circuit.

## Method

`scripts/tone_post.py` averages the differential pin voltage over every clock period by exact integration of the piecewise-linear record, so the glitch at the start of p2 is counted as a user receives it. `meas.spectrum.analyse` then fits DC, the tone and harmonics 2 to 5 by least squares under a Hann weight and removes them. The Hann spectrum of the residual, summed over bins 1 to 8, gives the in-band noise. It is scaled so that white noise reads its full in-band power although the fit takes part of it, and the in-band harmonics are added back at their fitted power. A harmonic above the band (HD3 lies at 22.5 kHz) is therefore neither counted nor allowed to leak into bin 8.

## Floor with an ideal channel

The reference sequence is the bit-exact loop of the committed modulator package (the fifth-order design, run through `run_loop` of the NTF synthesis script) at -6 dBFS of the 0.8 V output, with 256 cycles of warm-up. Its bitstream drives an ideal continuous-time third-order Bessel low-pass with a 50 kHz corner, and the per-cycle means of its output are computed exactly. A 65,536-cycle record of the same chain measures 142.8 dB, which is the in-band SQNR of the chain itself.

| Estimator on 2048 cycles | SNDR over eight successive records (dB) | Mean (dB) |
|---|---|---|
| Hann-weighted fit, Hann residual (used) | 129.9 to 139.1 | 132.8 |
| Same fit, Blackman window | 127.0 to 139.7 | 131.2 |
| Same fit, 4-term Blackman-Harris window | 123.0 to 137.4 | 127.8 |
| Hann without fit, DC and tone bins left out | 129.9 to 147.4 | not used |
| Rectangular window without fit | 77.0 to 91.0 | not used |

The measurement therefore resolves about 130 dB, which is 50 dB below the 80 dB limit and about 35 dB below the 95 dB it needs. The gap to the long record comes from Hann sidelobe leakage of the quantization noise, which rises steeply just above the band. Wider windows such as Blackman-Harris do worse here, because their main lobe smears that rising noise into bins 7 and 8. The rectangular window must not be used, because the out-of-band noise is not periodic in the record and leaks in at about -80 dB. The plain Hann estimate reads white noise about 2.8 dB low, because it drops the noise in the five bins that DC and the tone occupy.

## Accuracy on known signals

The tests in `tests/test_meas_spectrum.py` and `tests/test_tone_post.py` check the figures on signals with a known answer. A harmonic at -70 dBc or -80 dBc reads to within 0.05 dB, and a strong harmonic above the band leaves the SNDR unchanged. White noise averaged over 200 records of 2048 points reads its in-band power to within 0.3 dB. A single record of white noise, however, reads to only about 2 dB, because the band holds eight bins. An ngspice record with a 2e-5 V second harmonic on a 0.4 V tone reads -86.02 dBc and -6.02 dBFS.

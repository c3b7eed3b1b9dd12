# Cascode bias and the third attempt at the settling rows

The NMOS loads of every OTA sit at the edge of saturation. With the cascode bias diode MNCS at
W = 1 um, L = 2 um, vcas is 0.76 V at tt and the cascode sources sp and sn settle at 0.136 V,
below the loads' saturation voltage (vref = 0.717 V). A longer diode (L = 4 um) raises vcas to
0.835 V and sp to 0.195 V at tt (0.165 V at ss_cold, where it was about 0.11 V). This was the
third recorded attempt at settle1 to settle3, after the first-cut OTAs (ota-03, ota-04) and
current-buffer compensation (ota-05). It is not kept, because its gain came from current that the
power row does not allow, as the runs below show.

## Runs

The first two tables come from `signoff sim` of the settle benches at one corner on the
schematics as they stood before the core was drawn (with their estimated wire loads), through
private configurations that change only the named devices. The third comes from
`signoff sim signoff/alcyra.toml` with the drawn core extracted. Figures are the worse of the
integrating and holding windows, in ns. A dash means not run.

| Variant | settle1 tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| MNCS L = 2 um (second attempt, CI) | 86.8 | 166.6 | 104.3 | 88.5 |
| OTA1 loads L = 4 um, W = 42 um, MNREF W = 3 um, L = 4 um | 91.0 | - | - | - |
| vcas bypassed by a 2 pF MOS capacitor | 87.0 | - | - | - |
| CMFB steers 60 of 106 um of tail instead of 36 | 90.2 | - | - | - |
| output PMOS 80 um instead of 60 um, replica scaled | 86.8 | - | - | - |
| output NMOS 16 um instead of 20 um | 86.5 | - | - | - |
| MNCS L = 3 um | 82.4 | 163.1 | - | 92.2 |
| MNCS L = 4 um | 82.5 | 148.2 | 115.3 | 94.8 |

| Variant, all three OTAs | settle2 tt | ss_cold | ss_hot | ff_hot | settle3 tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|---|
| MNCS L = 2 um (CI) | 100.3 | 122.5 | 112.4 | 71.6 | 82.6 | 166.3 | 133.2 | 66.6 |
| MNCS L = 3 um | 90.7 | 122.2 | - | 93.6 | 81.3 | 165.9 | - | 66.2 |
| MNCS L = 4 um | 72.9 | 121.9 | 116.4 | 101.2 | 78.4 | 165.4 | 130.8 | 86.0 |

| Variant, all three OTAs, tt | settle1 | settle2 | settle3 | power | output CM of OTA1 / OTA2 / OTA3 |
|---|---|---|---|---|---|
| MNCS L = 2 um (CI) | 86.8 | 100.3 | 82.6 | 542.9 uW | within 7 mV of VCM |
| MNCS L = 4 um, drawn core extracted | 87.0 | 73.3 | 78.8 | 572.6 uW | 0.815 / 0.823 / not read |
| MNCS L = 4 um, MNREF trimmed (1.65 / 1.75 / 1.6 um), drawn core extracted | 90.7 | 95.3 | 84.9 | not run | 0.800 / 0.799 / 0.802 V |

With the loads saturated they carry their full mirror current, so the CMFB raises the tails to
match, the output common mode rises by 15 to 23 mV at tt and the channel draws 30 uW more, over
the 550 uW limit. Trimming the reference diodes MNREF brought every output back to VCM, and with
it the tails back to about their former current (OTA1 96.7 uA in the loop bench against 100.5 uA),
and the settling times back to 85 to 95 ns. Under the power limit the longer diode therefore buys
nothing at tt. It lowered the worst corner of settle1 (148.2 ns against 166.6 ns at ss_cold), but
it costs 6 to 30 ns at ff_hot, where the output NMOS needs less gate voltage and xp sits lower, so
a higher vcas leaves the cascodes less drain headroom. A fixed diode cannot serve both ends. A
cascode bias that tracks xp (a replica of the output NMOS under the diode) is the lever left, and
it is not built. The cells keep MNCS at L = 2 um.

## Findings of the other variants

- Quieter loads (four times the area at the same W/L) cut OTA1's in-band noise at the output from
  20.3 uV to 11.6 uV and the channel's estimate from 39.1 uV to 35.4 uV at tt, but the larger
  drain capacitance on sp and sn made settle1 4 ns slower. They were not kept, because the noise
  row cannot be met by the loads alone (see the noise budget).
- The slow tail is not the cascode gate. A 2 pF bypass on vcas changed nothing.
- More CMFB steering raises the common-mode loop gain but did not shorten the integrating window
  (90.2 ns), and a stronger output PMOS or a weaker output NMOS did not change the 86.8 ns either.
  The waveform of the second attempt shows why the steps were slow. The common mode dips by
  113 mV during the slew and returns with a time constant of about 30 ns, and its overshoot of
  11 mV at 40 ns shows up as a 13 mV differential bump that then decays at about 10 ns.

The rows stay in signoff/pending with the figures of CI after three recorded attempts.

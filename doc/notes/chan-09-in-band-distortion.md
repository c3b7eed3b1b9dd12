# In-band distortion of the transistor channel

## Fault

The tone bench used to put its -6 dBFS tone at 20 kHz, so HD2 to HD5 fell at 40 to 100 kHz, above
the band, and its SNDR took the noise from the one free bin of the band. It could not see in-band
distortion. The channel's transient decks also ran at a 1 ns step with ngspice's default trtol (7),
where the clock generator is simulated wrongly: at ff, 1.98 V, -40 C the chopper divider toggled
twice in some cycles (177 CH edges in 94 clocks of clkgen alone with the loads of the clocks bench,
94 with `.options trtol=1`).

## Bench

The tone is now 5 kHz, one period in 1024 cycles, so HD2 to HD4 fall in band. The record is run as
two halves at once (build/rtl/tone_a.vvp and tone_b.vvp, each with 160 cycles of lead from its own
operating point), so the bench takes the time of one 672-cycle run. scripts/tone_post.py takes the
per-cycle means of OUTP-OUTN, fits the best linear response to the bits (150-tap FIR plus offset,
least squares over both halves, meas/linear.py), subtracts the part of that response that is
neither DC nor the tone (the filtered quantization noise), and counts every other in-band bin of
Hann-windowed 512-cycle periodograms as noise and distortion. On an ideal channel
(tests/test_meas_linear.py) two joined halves read 117.7 dB and harmonics at -80 dBc read within
0.3 dB. Every transient deck of the channel now runs with `.options trtol=1`.

## Where the distortion sits

Diagnostic runs of the tone decks with every stage's output saved, analysed per stage with the same
linear fit, on the extracted core:

- ss_cold, HD2: present at V1 (OTA1's output, -62 dBc). OTA1's output common mode moves with the
  square of the signal (about +40 mV at the peaks). Cdamp's bottom plates were reset by a short
  between them plus one gate to VCM, so with the slow mid-rail gates at ss_cold the two plates
  settled to different points and part of that common-mode error turned differential. Two gates,
  one per plate to VCM, took V1's HD2 from -58 to -68 dBc in a 20 kHz run of 416 cycles.
- ss_cold, HD3 and HD5: the mid-rail transmission gates (NMOS 4/0.15 and PMOS 8/0.35, LVT) are
  2.5 kOhm at 0.8 V, 1.62 V, -40 C and strongly nonlinear (485 Ohm at 0.6 V, 1.8 kOhm at 1.0 V),
  so the sampled charge settles incompletely and nonlinearly. All such gates three times wider
  took the output's HD3 from -48 to -60 dBc in the 20 kHz run, at about 30 uW of clock power.
- tt, HD3: the output gates. The pins follow V3 through the output gates in p1 while OTA3
  integrates, so each per-cycle mean carries the gates' nonlinear lag. An ideal p1 tracking of V3
  gave 81.2 dB, the pins 75.0 dB.
- Not the cause (tried at ss_cold, V1 unchanged): OTA1's Miller capacitors 0.83 times, its output
  stage 1.5 times, a switched 8 pF kick capacitor on V1 in p2, LVT or transmission-gate top-plate
  switches. Resistive top-plate switches slowed settle1.

## Attempts

All figures are `signoff sim signoff/alcyra.toml tone --corner C` (function, tone.sndr_db) on the
working tree, with dac, dac_array, integrator, ota1 and bias extracted.

| Circuit | tt | ss_cold | Power at tt |
|---|---|---|---|
| Before: one short and one VCM gate on Cdamp | 74.15 dB (HD3 -74.7, HD2 -85.4 dBc) | 58.9 dB (HD2 -60.8, HD3 -63.9, HD5 -63.6 dBc; diagnostic run of four segments) | 548.97 uW |
| 1: one VCM gate per Cdamp plate | 73.30 dB (HD3 -73.3, HD2 -97.2 dBc) | not run | not run |
| 2: 1 with the output gates four times wider (8/0.15, 3.44/0.35) | 75.43 dB (HD3 -75.5 dBc) | 63.41 dB (HD2 -80.0, HD3 -63.6, HD5 -61.8 dBc) | 549.74 uW |
| 3: 2 with the output gates eight times wider (16/0.15, 6.88/0.35), the gates at a fixed mid-rail node (VCM resets, bottom-plate shorts) NMOS 8/0.15 and PMOS 2/0.35, Cdamp's sampling NMOS 8/0.15 | 77.63 dB (HD3 -79.9, HD2 -84.6, HD4 -84.4 dBc) | 59.69 dB (HD3 -60.0, HD5 -63.9, HD2 -74.1 dBc) | 552.30 uW; 551.96 uW with the output gates of attempt 2 |
| Kept: the circuit before with the output gates of attempt 2 | 76.34 dB (HD3 -77.4, HD2 -85.2 dBc) | 59.52 dB (HD2 -61.2, HD5 -61.7, HD3 -64.7 dBc; CI of commit 3011fe3) | 549.26 uW |

## Result

Neither the Cdamp gates nor attempt 3 is kept. Attempt 3 drew 552.30 uW against the 550 uW of the
power row, and its NMOS-heavy gates at VCM lost 3.7 dB at ss_cold; its gates draw less charge than
attempt 2's (doc/budget.md), so the extra 2.2 uW comes from elsewhere in the channel and was not
split further. The Cdamp gates of attempts 1 and 2 break the jitter row at ss_hot: the model bench
(`signoff sim signoff/alcyra.toml model --corner ss_hot`) gives a jitter loss of 3.47 dB with
attempt 2 against 0.67 dB with the circuit before, because each plate now reaches VCM through one
gate, where the short joined the two plates through one gate, so the differential part of Cdamp's
reset settles through twice the resistance and OTA1's settling error at the end of the phase rose
(from -0.67 to -1.54 mV at the second step of its holding table). A short between the plates beside
the two VCM gates should keep both the fast differential reset and the symmetry; it is neither
built nor run.

The channel keeps the circuit before with the output gates of attempt 2 (8/0.15 and 3.44/0.35):
76.34 dB at tt, 549.26 uW at tt. The clean-clone `.ci/run` of commit 3011fe3 (OTA1's fingers merged,
doc/notes/chan-07) gives 76.34 / 59.52 / 60.73 / 68.94 dB at tt / ss_cold / ss_hot / ff_hot, with
HD2 largest at the slow corners and HD3 at tt and ff_hot, and 549.25 uW at tt. function_tt,
function and distortion stay open. What is left, from the runs above: at tt the pins' lag behind V3 in p1
(output gates four times wider gave 2.1 dB; eight times wider drew 0.34 uW more than four times in
attempt 3's circuit; the kept circuit draws 549.26 uW at tt, signoff sim of the power bench), and
at ss_cold OTA1's common-mode error turning differential at Cdamp and the resistance of the
mid-rail gates near 0.8 V.

The model bench on the kept circuit gives a jitter loss of 0.65 dB at ss_hot and 0.58 dB at
ss_cold (signoff sim); the Cdamp gates alone, without the wider output gates, give 3.49 dB at
ss_hot, so they and not the output gates raise it.

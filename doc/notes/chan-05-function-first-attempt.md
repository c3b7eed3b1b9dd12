# First whole-channel tone on transistors

The first tone run of the whole channel with the co-simulated modulator and every block in
transistors gave 73.8 dB of in-band SNDR at tt, against 80 dB (signoff sim signoff/alcyra.toml
tone --corner tt, schematic, 512-cycle record with the tone at 20 kHz). The third harmonic stood
at -41.3 dBc above the band, and the tone came out 1.1 dB below its -6 dBFS level.

The same network with ideal OTAs gave 85.8 dB on an 800-cycle record with the tone at 6.4 kHz, so
the loss comes from the OTAs. The settle benches show why: each stage slews for 55 to 60 ns after
its charge packet and then rings out with a 30 to 40 ns tail, so 10 % of a step is still missing
at 80 ns in OTA1, and what is missing depends on the signal. An earlier record with the tone at
8 kHz, run before the first integrator's common mode was fixed, gave 42 dB.

The same commit under `.ci/run` on a clean clone gave 73.8, 71.2, 81.1 and 79.8 dB at tt, ss_cold,
ss_hot and ff_hot, with the third harmonic between -38 and -49 dBc. The record leaves one free bin
in the band, so these SNDR figures scatter by a few dB from corner to corner.

A quick probe after that run doubled every OTA's bias (bias mirror outputs of 8 uA instead of
4 uA, a copy of the netlists only): settle1 fell from 242 / 276 ns to 160 / 181 ns (integrating /
holding) at about twice the OTA power, still twice the limit. Current alone does not close the gap.

This is the first of the three recorded attempts. The next one must bring settle1 to settle3 under
80 ns, for example with a compensation that has no pole-zero doublet and a tail that is boosted
while the input pair is overdriven (doc/notes/ota-04).

# Distortion from the output gates

The output pins follow OTA3 through transmission gates that close in p1 only, so the recharge of
Cfb and Cq at the start of p2 never reaches them (design review C1). With ideal OTAs in place of
the transistor ones, the tone bench shows that the gates themselves add odd-order distortion to
the per-cycle mean of the pins. The runs below are signoff sim at tt with every other cell as
drawn in the schematic; the gate sizes are NMOS W / PMOS W at L = 0.15 / 0.35 um.

| Output gates | Tone | SNDR | HD3 |
|---|---|---|---|
| none (pins wired to OTA3) | 6.4 kHz | 90.2 dB | -91.5 dBc |
| 2 / 0.86 um (equal gate areas) | 6.4 kHz | 85.8 dB | -86.3 dBc |
| 10 / 4.3 um | 6.4 kHz | 84.3 dB | -84.6 dBc |
| 2 / 0.86 um with half-size dummies | 8 kHz | 84.1 dB | -82.9 dBc |
| 1 / 0.43 um | 8 kHz | 78.1 dB | -77.0 dBc |

Both the signal-dependent charge that a gate leaves on the held pin and the signal-dependent lag
of a small gate count, so neither a larger nor a smaller gate helps, and dummies did not cancel
the charge. The 2 / 0.86 um gates stay. The fix still to be built is a short hold: the gates
should open only for the recharge at the start of p2 and close again once OTA3 has recovered, so
that the held, disturbed value weighs little in the cycle mean. That needs a delayed phase of
about 30 ns from the clock generator. Until then the distortion row stands in signoff/pending.

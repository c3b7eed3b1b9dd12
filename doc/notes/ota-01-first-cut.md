# OTA1 first cut: what failed and why

OTA1 is a two-stage Miller OTA with a PMOS input pair, a class-AB output stage whose PMOS gate is driven from the first-stage node through a level-shift capacitor (CB, refreshed by CBR in p1), a triode nulling device (MZP, MZN) biased from a replica stack, and a switched-capacitor CMFB. The loop bench is benches/loop1.sp with its post script scripts/loop_post.py. The figures below are from `signoff sim` at tt.

## CMFB on the first-stage loads was positive feedback

The first version drove the gates of the first-stage NMOS loads from the CMFB node. In a two-stage OTA the output stage inverts, so a rising output common mode raised the load current, lowered the first-stage nodes and raised the outputs further. The outputs ran to VDD in the first transient. The CMFB now steers half of the tail current through MNC and the mirror MPC/MPTC, which adds the missing inversion. The loads are mirrored from MNREF, which is also the CMFB reference, so the loop settles with the CMFB node at the reference level.

## Mirrors with mixed finger widths

With 0.5 um PMOS mirrors and unequal finger widths the tail came out 30 % above its design value and the output common mode sat 18 mV high. Every PMOS mirror now uses L = 1 um and 4 um fingers, and the output PMOS uses the same fingers as MPB. The settled output common mode is 0.803 V.

## Input pair at L = 0.35 um gave 51 dB

The LVT input device at L = 0.35 um has gm/gds near 8 in weak inversion, so the first stage gave about 17 dB. With L = 1 um (gm/gds near 32) the DC gain is 65.7 dB. A cascoded input (RCAS bias) reached 73 dB in the operating point but was dropped from this cut because the bench showed it with a second, latched DC solution that was not resolved. The gain is still 9 dB short of 75 dB.

## Crossover too high, margin too low

The nulling device cancels more than the second pole, and the differential loop crosses over at 63 MHz with 39 degrees in both states, against 20 MHz and 60 degrees. MZP and MZN (W = 4 um) must be made weaker, for example by reducing their width or the gate bias from MNR2, and the crossover must be brought back to 20 MHz before the margin can be judged.

## Common-mode loop measurement

The common-mode loop is broken at VCMBRK, between the tail current sources and the input pair. Below about 1 MHz the measured return ratio is close to -22 (27 dB at 180 degrees), while at DC, where the bench holds the input common mode, it is +93 dB. The cause is a second common-mode loop that this break does not cut: the input common mode follows the outputs through the integrating capacitors, raises the tail node and lowers the tail current through the output conductance of MPT and MPTC. That path is about 22 times weaker than the CMFB path, but because both loops close through the first-stage nodes, the measured ratio is the CMFB gain divided by the gain of the other loop. loop_post.py reports this as an inverted loop and fails. To measure a stability margin, the break must cut both paths, for example at the first-stage nodes. Cascoding the tail sources would also shrink the second loop.

## Status of loop1 at tt

| Figure | Integrating | Holding | Target |
|---|---|---|---|
| Differential phase margin | 39.4 deg | 39.1 deg | 65 / 60 deg |
| Differential crossover | 62.8 MHz | 62.7 MHz | 20 MHz |
| DC gain (loop gain at 1 mHz, DC feedback factor 1) | 65.7 dB | 65.6 dB | 75 dB |
| Common-mode phase margin | not measured | not measured | 60 deg |
| Operating point against settled transient | 0.8 mV | 0.8 mV | 5 mV |
| Supply current, VDD, incl. the 4 uA bias diode | 95.5 uA | | 74 uA + 4 uA |

The supply is 17 uA over budget. The output stage idles at 11 uA per side, and the tail runs at about 55 uA instead of 48 uA.

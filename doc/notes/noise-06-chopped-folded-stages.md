# Noise of the folded, chopped first stages

This is the first recorded attempt at the noise row on the redesigned first stages (doc/notes
ota-07, ota-08, ota-09). The chopper does what it was built for: the in-band terms of OTA1 and
OTA2 fall from 19.6 and 17.3 uV to 6.4 and 9.7 uV at the pins. The folded terms rise more than
that, so the channel comes to 43.8 uV at tt against 34.6 uV for the former OTAs with the same
estimate (noise-05). The channel keeps the former OTA3, because the folded OTA3 made its own
terms worse (45.9 uV in all with it, doc/notes/ota-09).

Run: `signoff sim signoff/alcyra.toml noise --corner tt` on commit 5e2480a, every OTA on its
schematic (OTA1's layout is not redrawn yet), the DAC, array, integrator and bias extracted. The
folded OTA3 column comes from the same bench on the working netlists before it was set aside.

## Figures at tt

| Term, uV at the pins | Former OTAs (noise-05) | Chopped OTA1 and OTA2, former OTA3 | Folded OTA3 too |
|---|---|---|---|
| OTA1 in band | 19.6 | 6.4 | 6.4 |
| OTA1 folded | 13.3 | 28.0 | 28.0 |
| OTA2 in band | 17.3 | 9.7 | 9.7 |
| OTA2 folded | 10.2 | 27.7 | 27.7 |
| OTA3 in band | 3.3 | 3.3 | 4.1 |
| OTA3 folded (pins, held 0.54 of the cycle) | 4.6 | 4.6 | 8.2 |
| OTA3 holding | 7.5 | 7.5 | 13.8 |
| kT/C of the network | 11.5 | 11.5 | 11.5 |
| output pins | 3.1 | 3.1 | 3.1 |
| total | 34.6 | 43.8 | 45.9 |

The in-band flicker that the choppers leave is 5.5 uV for OTA1 and 7.2 uV for OTA2 at the pins
(`ota1_flicker_uv`, `ota2_flicker_uv`), against 3 uV each aimed at. It comes from the devices
outside the choppers, the PMOS top sources first.

## Where the folded noise comes from

The white density at 1 MHz did not rise. OTA1 makes 12.9 nV/rtHz at its output there against
13.4 nV/rtHz before, and the noise across Cd and Cdamp up to 1 MHz is 15.5 uV against 17.2 uV.
What rose is the noise between 1 and 100 MHz: 145 uV across the sampling capacitors up to 100 MHz
against 71 uV. The folded stage has a local loop from the output through Cm to the cascode source,
the cascode, xn and the level-shifted output gates. Its pole pair lies at 45 to 65 MHz with too
little damping, and near it the noise of the loads, cascodes and top sources is amplified
(the loop1 runs recorded in ota-07 show a peak of 1.9 times the 1 MHz density at 63 MHz in OTA1
after a first damping step, 3.3 times before). The sampling capacitors' switches cut off only near 66 MHz, so
they do not remove it.

The per-device ranking at 1 MHz in the same run gives the excess over the pair:

| OTA | Output at 1 MHz | Loads | Pair | Top sources | Common-mode loads | Excess over the pair |
|---|---|---|---|---|---|---|
| OTA1 | 12.9 nV/rtHz | 51.6% | 33.2% | 11.6% | | 3.0 |
| OTA2 | 19.1 nV/rtHz | 25.2% | 19.6% | 10.2% | 40.6% | 5.1 |
| OTA3 | 23.5 nV/rtHz | 51.6% | 32.0% | 15.8% | | 3.1 |

Three things keep the excess near three. The loads carry the pair current and the top-source
current, so their gm is about half the pair's at an overdrive near 0.3 V. This kit's nfet_01v8
makes about 2.1 to 2.3 times 4kT·gm of channel noise (a one-device run in ota-09), where the
long-channel figure is 2/3. OTA2's short common-mode loads add 41% of its noise, and its Cm fell
from 4.9 to 3.27 pF for settling, which raises its folded term by about 22% on its own.

## What to change next

- Damp the cascode loop of every OTA until its noise peak is gone (the loop benches now print
  `noise_peak_ratio` for OTA1), or move it far above the switch cut-off.
- Degenerate the loads with a kit poly resistor (estimated in ota-07 at about 0.55 times the load
  noise for 3 kOhm), which needs the fold nodes about 0.1 V higher.
- Give OTA2 back its 4.9 pF, or its noise back through lower excess, and remove its short
  common-mode loads from the differential path as OTA3 did with one common device below both loads.
- Cut the top sources' flicker, which the choppers do not reach, with longer devices at lower
  current.

The row stays open. The next issue's levers (signal scaling and a short output hold) act on every
term above and are not counted here.

# Noise taken across the sampling capacitors, and held samples

The noise estimate folded β times each OTA's closed-loop output noise, integrated from 20 kHz up to
the 10 GHz end of the `.noise` sweep. The capacitors that sample a virtual ground reach it through
their switches, so they never see what lies above the switch's cut-off, and 31 uV of OTA1's
90.5 uV of wideband output noise lay above 1 GHz (noise-03). The estimate also counted the output
pins and OTA3's sample as if they were held for the whole cycle, while the output gates hold them
only from p1 falling to p1 rising. Both are corrected below, with the hand calculations, and the
present circuits come to 34.6 uV at tt against 38.7 uV from the earlier estimate.

## What is sampled

Each frozen deck of the noise bench now runs `.noise` twice more after the output noise:

- once on the voltage that the sampling capacitors take through their switches, formed by a
  noiseless behavioural source as the charge-weighted mean of the differential voltage across
  each capacitor (top plate minus bottom plate), so that each plate reaches it through its own
  closed switch;
- once at 1 MHz alone, with ngspice's per-device contributions printed, for the budget.

| Run | Frozen in | Sampled quantity | Gain to the pins |
|---|---|---|---|
| ota1 | p2 | across Cd and Cdamp, weighted by their charge | (Cd + Cdamp)/Cdamp · Cin/Cfb |
| ota2 | p2 | across Cin and Cfb, weighted by their charge | (Cin + Cfb)/Cfb |
| ota3 | p1 | the output pins, behind their gates | hold fraction d |
| ota3_hold | p2 | across Cfb | 1 |

While OTA3 holds, Cfb and Cq take the same output noise from the two outputs into the two
integrators of the biquad. Their charge-weighted sum cancels in the differential, which is not
what the channel does, so Cfb alone stands for the sample and the gain of 1 from noise-03 covers
both. The in-band part of OTA1 and OTA2 now comes from the same sampled voltage, which equals the
virtual ground below the band. OTA3's in-band part still comes from β times its output, weighted
by the gain of a slow input noise to the pins.

## Switch cut-off by hand

A white density S at a virtual ground, taken by a capacitor C through a switch of on-resistance R,
reaches the capacitor through one pole at fc = 1/(2πRC). The variance on the capacitor is

    ∫ S / (1 + (f/fc)²) df = S · fc · π/2,

where the old estimate counted S times the whole sweep. In p2 the tops of Cd and Cdamp take the
virtual ground through XMTGP (323 ohm at tt) and their bottoms are shorted across the sides by a
transmission gate of 432 ohm, half of which falls on each side. With R = 539 ohm and Cd = 4.44 pF
the pole lies at 66 MHz, and at 74 MHz for Cdamp (4.00 pF). The OTA's own closed loop rolls off
near its 20 MHz crossover, so the switches cut only what lies above the loop, which is where the
kit's gate and body resistances made OTA1's noise up to 10 GHz.

The run (worktree of the present circuits, `signoff sim signoff/alcyra.toml noise --corner tt`,
OTA1 and the core extracted) gives for OTA1 71.9 uV across Cd and Cdamp up to 1 GHz, against
97.5 uV of output noise, or 83.2 uV once the output is referred to the virtual ground by
β = 0.854. The test `test_switch_pole_limits_the_folded_noise` feeds 10 nV/rtHz through a 44 MHz
pole and finds S·fc·π/2 over the OSR to 1%.

## Held samples by hand

The pins hold a sample a for a fraction d of the period T and follow OTA3 for the rest. The held
part is a train of pulses of width dT with independent amplitudes of variance σ². Its density
near DC is σ²·(dT)²/T = σ²·d²·T, and over the band of ±20 kHz it gives

    2B · σ² · d² · T = σ² · d² / OSR,

which is σ²/OSR for a hold of the whole cycle. The sample is weighted by d in amplitude. The output
gates hold from p1 falling to p1 rising, 106 of 195 ns at tt, so d = 0.54 and the held terms (OTA3's
sample on the pins and the pins' own kT/C) fall to 0.29 of their power. While the pins follow
OTA3, its wideband noise is not sampled again, and its slow part is the in-band term already
counted. `test_contributions_sum_in_power` checks the weight with d = 0.5 against a quarter of the
power, and the default d is a constant of meas/noise.py.

## Figures of the present circuits

Worktree of commit 1d9cdd6 with the phase ports renamed and this estimate, tt, OTA1, the DAC,
the array, the integrator and the bias extracted, OTA2 and OTA3 schematic. In uV at the pins:

| Term | Earlier estimate (CI of commit f46d99f) | This estimate |
|---|---|---|
| OTA1 in band | 20.3 | 19.6 |
| OTA1 folded | 16.6 | 13.3 |
| OTA2 in band | 17.6 | 17.3 |
| OTA2 folded | 13.9 | 10.2 |
| OTA3 in band | 3.3 | 3.3 |
| OTA3 folded | 7.9 | 4.6 |
| OTA3 holding | 10.1 | 7.5 |
| kT/C of the network | 11.5 | 11.5 |
| output pins | 5.7 | 3.1 |
| total | 38.7 | 34.6 |

The in-band flicker of OTA1 and OTA2 is still the largest part, and the redesigned first stages
take it on with chopping. At 1 MHz the NMOS loads make 66% of the white noise of OTA2 and OTA3 and
the input pair 33%, so each OTA makes 2.7 (OTA1) to 3.0 times its pair's white noise.

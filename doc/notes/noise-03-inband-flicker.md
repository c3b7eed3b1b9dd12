# In-band flicker and the channel's noise gains

The noise estimate now counts each OTA's noise below 20 kHz undivided, folds only the variance above the band, and adds OTA3's holding phase. On the present schematic the channel comes to 47.5 µV at tt and 49.4 µV at ff_hot, against the 20 µV limit (runs `signoff sim signoff/alcyra.toml noise --corner tt` and `--corner ff_hot`). ss_hot was not run for this note. The OTAs' in-band flicker is now the largest term. The row stays open while the OTAs are redesigned.

## Noise gains by hand

The gains follow from the charge balance of each virtual ground over one cycle, with OTA1 and OTA2 integrating in p2 and OTA3 in p1. A slow noise vn at an OTA input acts like an offset that is present in both phases. Differential voltages are used, and V1, V2 and V3 are the outputs of OTA1, OTA2 and OTA3.

**OTA1.** In p1 the tops of Cd and Cdamp sit at VCMI while Cd takes the reference and Cdamp takes −V1. In p2 both tops go to the virtual ground, which sits at vn, and both bottoms go to zero. At DC the charge into Cint1 per cycle is zero:

Cd·(vn + Vd) + Cdamp·(vn − V1) = 0, so V1 = (Cd/Cdamp)·Vd + vn·(Cd + Cdamp)/Cdamp.

Because the charge on Cint1 is kept through p1, V1 is the same in both phases. The biquad passes V1 to the pins with its DC gain Cin/Cfb, so OTA1's gain is (Cd + Cdamp)/Cdamp · Cin/Cfb = 19/9 · 9/9 = 2.11.

**OTA2.** Cin takes V1 in p1 and gives its charge to the virtual ground in p2. Cfb is reset in p1 and joins V3 to the virtual ground in p2. At DC:

Cin·(vn + V1) + Cfb·(vn − V3) = 0, so V3 = (Cin/Cfb)·V1 + vn·(Cin + Cfb)/Cfb.

The gain is (Cin + Cfb)/Cfb = 2.

**OTA3.** OTA3 sits inside the biquad loop behind the OTA2 integrator. The balance of OTA3's virtual ground fixes V2 alone, because the OTA2 balance above already fixes V3 at DC and holds no term in OTA3's noise. OTA3's slow noise therefore has a gain of zero at DC. In the band it rises as 2πf/fs · (Cc + Cq)/Cc · CA/Cfb, which is 0.79 at 20 kHz, and it falls again only above the biquad's corner near 70 kHz.

Because OTA3's gain is zero at DC and not small at 20 kHz, the post script weights the in-band spectrum of every OTA by the gain of a slow input noise to the pins over frequency. It computes these gains from the per-cycle charge equations of the channel (`meas.noise.transfers`). At DC they equal the figures above, and a test checks them against a cycle-by-cycle simulation of the same equations.

## Sampled wideband noise

The noise above 20 kHz is sampled once a cycle, so its variance spreads evenly to fs/2 and its in-band share is the variance over the OSR. The sampled quantity and its gain are as follows:

| OTA, phase | Sampled by | Sampled quantity | Gain to the pins |
|---|---|---|---|
| OTA1, p2 | Cd and Cdamp | virtual ground, β1 times the output | (Cd + Cdamp)/Cdamp · Cin/Cfb |
| OTA2, p2 | Cin and Cfb | virtual ground, β2 times the output | (Cin + Cfb)/Cfb |
| OTA3, p1 | output pins | output, whose low-frequency part is β3 times the output noise | 1 |
| OTA3, p2 | Cfb and Cq | output | 1 |

For OTA3 in p1 the loop removes, within the band, the charge that Cc and Cq add, so the pins keep the input-referred noise with a gain of 1. In p2 the virtual ground of OTA3 holds only CB and its wire (β 0.9996), so the output noise is used as it is.

β is taken from the frozen network's capacitors: Cint1/(Cint1 + Cd + Cdamp + 20 fF) = 0.854, CA/(CA + Cin + Cfb + 20 fF) = 0.890 and CB/(CB + Cc + Cq + 20 fF) = 0.795.

Two sampled terms are left out. They come from OTA1 and OTA2 while they hold (p1), when Cin and Cdamp sample OTA1 and Cc samples OTA2. Both have a gain of zero at DC. OTA1's holding noise is also fed back by Cdamp, which gives a gain of (1 − z⁻¹)/(1 − (1 − Cdamp/Cint1)·z⁻¹) times the biquad's. That is 0.29 at 20 kHz and 0.029 in power averaged over the band. OTA2's holding noise goes through the OTA3 integrator, with a gain of 0.39 at 20 kHz and 0.052 in power averaged over the band. The sampled gains of the integrating phases are 4.46 and 4 in power, so with similar variances the two left-out terms are below 1 % and 1.5 % of the OTA1 and OTA2 folded terms.

## Switches and wire loads

Closed switches are noiseless resistors of the kit devices' on-resistance at the corner, measured as the noise bench guide describes. At tt the nfet top-plate switches give 358 Ω (W = 4 µm) and 750 Ω (W = 2 µm), the bottom-plate transmission gates 458 Ω and the output-pin gate 1115 Ω. At ff_hot they are 298, 613, 309 and 731 Ω. The outputs carry the cells' wire loads. Compared with the earlier 100 Ω switches without wire loads, the wideband output noise falls from 93.4, 83.3 and 120.4 µV to 90.5, 80.1 and 115.2 µV at tt. Most of it still lies between 1 and 100 MHz. About 31 µV of OTA1's 90.5 µV lies above 1 GHz (12 % of the power), and it enters the folded term through β.

## Figures

Schematic, `signoff sim signoff/alcyra.toml noise --corner CORNER`, in µV at the pins:

| Term | tt | ff_hot |
|---|---|---|
| OTA1 in band | 30.8 | 30.6 |
| OTA1 folded | 14.2 | 16.2 |
| OTA2 in band | 24.5 | 24.4 |
| OTA2 folded | 12.4 | 14.1 |
| OTA3 in band | 4.8 | 4.8 |
| OTA3 folded | 7.9 | 9.0 |
| OTA3 holding | 9.8 | 10.8 |
| kT/C | 11.5 | 13.5 |
| hold | 5.7 | 6.2 |
| total (inband_uv) | 47.5 | 49.4 |

The in-band terms of OTA1 and OTA2 alone exceed the 20 µV limit. The output spectra hold 17.2 and 13.8 µV below 20 kHz, which the noise gains raise to 30.8 and 24.5 µV. Their flicker has to fall by a factor of about four in power before the row can close, for example with larger and longer NMOS loads at lower gm, or with chopping. The folded terms of OTA1 and OTA2 are close to the budget's 8 µV each only once β is applied, so their wideband noise needs a further cut of about 45 % in rms.

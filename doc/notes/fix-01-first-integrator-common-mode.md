# Common mode of the first integrator's virtual grounds

In p2 the bottom plates of Cd are shorted together in the DAC and the bottom plates of Cdamp are shorted together in the integrator. A shorted pair of bottom plates floats, so it passes differential charge but no common-mode charge. Before this change neither branch gave the virtual grounds of OTA1 a common-mode path, and their common mode was held only by the charge on Cint1. It drifted with charge injection and leakage, and the common-mode load on OTA1's outputs shrank to the series of Cint1 with the input capacitance of the OTA.

The integrator now holds the Cdamp short at VCM in p2 through a transmission gate (MNCM, MPCM, sized like the short). Each cycle Cdamp then returns the common-mode charge Cdamp·(VCMI − Vg,cm) to the virtual grounds, so their common mode settles at VCMI with the time constant of the damping pole. The differential charge is unchanged because the short already sat at the mean of the two plates. The integrator takes VCM from the front end and its ports now follow the channel's port list.

| Port | Direction | Use |
|---|---|---|
| VCM | in | level of the Cdamp short in p2 |
| P1B, P2B | in | not used in the cell, present for the fixed port order |

## Evidence

Node voltages were taken from a copy of the settle1 deck at tt. Between phases the DAC short sat at 0.95 V and the Cdamp short at 1.03 V, which is 0.3 V and 0.37 V above the virtual grounds, as a floating pair must.

| Quantity, settled p2 before the measured step | Before | After |
|---|---|---|
| Virtual-ground common mode | 0.649 V | 0.419 V |
| Cdamp short | 1.028 V | 0.800 V |
| OTA1 output common mode | 0.838 V | 0.833 V |
| Common-mode dip of the outputs after the p2 edge | -0.43 V | -0.27 V |

The virtual grounds settle 80 mV below VCMI because the output common mode is 33 mV high and the switches inject charge.

## Results at tt

The figures come from `signoff sim` with a private configuration that lists the schematics of every channel cell. The loop benches do not contain the integrator, and they still give 66.3, 66.0 and 63.6 degrees of differential margin and 67.5, 63.2 and 64.1 degrees of common-mode margin with 83.0, 104.8 and 61.2 uA of supply current.

| Bench | Before, integrating | Before, holding | After, integrating | After, holding |
|---|---|---|---|---|
| settle1 | 300.5 ns | 865.9 ns | 282.8 ns | 865.6 ns |
| settle2 | 261 ns | 171 ns | 261.0 ns | 169.1 ns |
| settle3 | 197 ns | 233 ns | 199.7 ns | 229.2 ns |

A copy of the settle1 deck that starts saving at 11.5 us with a 0.5 ns step gives 246.7 ns for the same netlists. Its step is 0.197 V where the bench finds 0.223 V, so the settle benches are sensitive to the time step and you should compare only figures from the same deck.

## What still limits settling

The change removes the floating common mode, but the large-signal kick remains. At the p2 edge the charge of Cd and Cdamp moves each virtual ground and output of OTA1 together by about 0.3 to 0.5 V, because Cint1 is a short at that time scale. xp is driven to ground, and the PMOS output device that must pull OUTP back is limited to a gate drive of about 1 V by the level shift (gp = xp + 0.73 V). On the other side xn rises to 0.8 V, and the NMOS output device sinks several times more current. The difference is a common-mode current that drops the output common mode by about 0.27 V. The tail CMFB can steer only 24 uA against it.

After the slew, which ends about 55 ns after the edge, the differential error decays with a time constant of about 36 ns. The output common mode decays with the same constant, so the remaining error is the common-mode loop (crossover near 6 MHz) converted into the differential output while the outputs sit 0.36 V either side of VCM.

Three OTA1 variants were tried in the deck copy with the network change in place.

| OTA1 variant | settle1 integrating | Observation |
|---|---|---|
| Output NMOS 10 um (MNR1 2 um) | 238 ns | no change to the kick |
| Output NMOS and MNR1 at L = 1 um | 247 ns | no change to the kick |
| Output PMOS 60 um (three times the idle current) | not settled in 1 us | slew ends at 45 ns, the common mode then rings and drifts |

A common-mode path that acts on the output stage, or a common-mode loop crossing near 20 MHz, is needed to bring the tail below 80 ns.

## Holding window of settle1

The 865 ns of the settle1 holding window come from two steps of 0.4 mV at 13.675 us and 13.870 us, which are exactly the BIT edges at 3 ns + 70 and 71 clock periods. The BIT pattern of the settle stimulus keeps running during the stretched p1, so the DAC switches its bottom plates between VREFP and VREFN in the middle of the phase. In the channel BIT changes only in the dead time before p1, so this is a property of the stimulus, not of OTA1.

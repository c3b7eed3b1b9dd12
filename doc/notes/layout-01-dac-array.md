# DAC unit array layout

`layout/dac_array.tcl` draws the Cd and Cdamp units of both sides as 72 stacked MIM units on a
9 x 8 grid (14.8 um by 20.2 um pitch, 22,494 um² in all). Each unit is a cap_mim_m3_1 under a
cap_mim_m3_2, both 10.39 um square. Met3 and met5 are the unit's X_A net and the shared met4 is
X_B, joined by a via3/via4 stack at the unit's right.

## Placement

The map at the top of the script gives one letter a site (P and N for Cd, p and n for Cdamp, a
dot for a dummy). To move a unit to another group, you change its letter. A ring of 30 dummies
surrounds an inner 6 x 7 block that holds the 38 active units and 4 more dummies in its corners.
The block is point-mirrored with P and N exchanged, and each row is a palindrome.

| Group | Units | Centroid offset from the array centre |
|---|---|---|
| Cd P, Cd N | 10 each | 0 |
| Cdamp P, Cdamp N | 9 each | 1.12 um vertically, opposite for P and N |

## Wiring

Every unit drops a met3 tab (X_A) and a met4 tab (X_B) across the channel of 11 met2 tracks below
its row. The tabs of every unit are the same, and only the track that takes the via depends on
the group. Dummies take the middle VSS track. The tracks run in the order VSS, DP_A, MP_A, MN_A,
DN_A, VSS, DN_B, MN_B, MP_B, DP_B, VSS. The outer VSS tracks shield the signal tracks from the
plates, and no group's A and B wires lie side by side. Nine met3 collectors on the left join the
channels and carry the ports at the top edge. The array has no substrate tap, so signoff's
extraction ties the untied substrate to ground.

Magic's extraction gives about 18.8 fF of A-to-B wiring a unit beyond the MIM devices. Every unit
carries the same amount, so it scales with the unit count. The figures below come
from Magic's extraction of this layout and of a copy with every site a dummy, which gives the
wiring alone.

| Group | A-B wiring capacitance | Wiring alone | Per unit |
|---|---|---|---|
| Cd P | 189.15 fF | 0.63 fF | 18.852 fF |
| Cd N | 188.97 fF | 0.60 fF | 18.837 fF |
| Cdamp P | 170.18 fF | 0.60 fF | 18.843 fF |
| Cdamp N | 170.13 fF | 0.60 fF | 18.837 fF |

The spread of 0.015 fF a unit is about 3e-5 of a unit's 466 fF (two MIMs at 2 fF/um² and
0.19 fF/um, with the wiring), well below the 0.1% that the Cd/Cdamp ratio allows. A first version with one VSS track and a signal track next to the plates
gave 18.95 fF a unit on Cd P against 18.84 fF on the rest.

## Checks

`signoff run CONFIG --only drc,lvs,pex` with a configuration that lists dac_array with its GDS
passes DRC (KLayout and Magic's full rules) and LVS (78 devices and 9 ports). The planted fault
`tests/faults/dac_array_cd_unit_on_cdamp.patch` turns one Cd P unit into a Cdamp P unit, and LVS
then fails on the Cd P and Cdamp P areas.

# Bias mirror layout

`layout/bias.tcl` draws the bias mirror as one row of 24 NMOS fingers from the kit's generator,
each 1 um wide and 4 um long, inside a p-tap ring. The cell is 105.5 um by 6.1 um, and signoff
reports 668 um² for it.

## Matching

The diode XMD has ten fingers and each of XM1, XM2 and XM3 has four, all of the same width. Every
source strip is on VSS and every drain strip serves the two fingers beside it, so each device
needs an even finger count. Fingers of 2 um would give the diode five, and its odd finger would
need a break in the diffusion or a drain strip of its own. The schematic therefore gives the
devices nf = 10 and nf = 4, with W and L unchanged.

The fingers are placed in pairs around their drain strips, in this order from left to right:

| Pair | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Device | XM1 | XMD | XM2 | XMD | XM3 | XMD | XM3 | XMD | XM2 | XMD | XM1 |

The order is a palindrome, so the centroid of every device is at the centre of the row, and every
output pair lies beside a diode pair. A dummy finger at each end has its gate and both strips on
VSS, and it is dropped by LVS.

## Wiring

A met1 bar over the gate contacts carries IBIAS, and the diode drains rise into it in met1. The
output drains drop to three met2 tracks below the row, and the sources and dummies run down in met1
to the bottom side of the tap ring, which carries the VSS rail in met1. The top side of the ring
has a met1 rail as well, and the two sides are joined in local interconnect.

| Port | Layer | Place |
|---|---|---|
| IBIAS | met1 | gate bar, over the first active finger |
| IB1, IB2, IB3 | met2 | left end of each track, from the row downwards |
| VSS | met1 | bottom rail, left end |

To change the order or the finger width, you edit `order` and `finger_w` at the top of the script,
and the schematic's nf must then follow.

## Checks

`signoff run signoff/alcyra_core.toml` on branch bias-layout passes DRC (KLayout and Magic's full
rules), LVS and PEX for bias. The extracted cell holds 61 fF of wiring, 33 fF of it from IBIAS to
VSS, where the schematic estimated 20 fF. The same run simulates loop1 with OTA1 and the bias mirror
both extracted:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| core_pm_diff1 | at least 60 deg | 79.2 deg | 86.5 deg | 77.8 deg | 71.7 deg |

## Schematic and extracted currents differ

An ngspice operating point of the cell alone at tt, with 10 uA into IBIAS and the outputs at 0.9 V,
gives 4.02 uA at each output for the extracted cell and 2.51 uA for the schematic (3.34 uA with the
former five and two fingers). ngspice chooses a device's model bin from its whole width W, not from
W/nf, so the schematic's diode (W = 10) and outputs (W = 4) fall into different bins, while every
extracted finger is a 1 um device in the same bin. Every OTA that uses the drawn bias therefore
runs on about 4 uA, where the schematic gave 3.3 uA. Hand runs of signoff's loop1 deck at tt,
extracted OTA1 with either bias, show the effect:

| Bias in the deck | OTA1 supply current | pm_diff1 |
|---|---|---|
| schematic, five and two fingers | 111 uA | 79.0 deg |
| extracted | 122 uA | 79.2 deg |

The channel's power row stays met with the drawn bias: `signoff sim signoff/alcyra.toml power
--corner tt` on branch bias-layout, with the core and the bias mirror extracted, gives 548.5 uW
against 550 uW.

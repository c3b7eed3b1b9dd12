# Drawing the DAC switches and the Cint1 stack

The cells `dac` and `integrator` are drawn by layout/dac.tcl and layout/integrator.tcl. Both place the kit's MOS generators in an NMOS row and a PMOS row, with the gates facing a middle channel and the sources and drains facing outer channels. Tracks run on met2, stubs on met1 and every connection between channels on a met3 riser, which also carries the port to the cell edge. The P and N halves are mirror images about the axis of the cell.

## Guard rings of different heights must not share a side

The generated devices carry their own guard rings. Abutting two rings of different heights puts two contact columns on the same tap with misaligned cuts, which fails licon.2 in both decks. The rings are now 0.3 um apart. Because the PMOS n-wells reach 0.18 um beyond the ring, this gap makes neighbouring wells overlap, and a gap between 0.36 and 1.63 um would fail the n-well spacing instead. In the DAC the LVT devices are placed 1.0 um (NMOS) and 1.7 um (PMOS, in a well of their own) away from the standard devices.

## The kit's MIM generator cannot be stacked on itself

Each generated cap_mim_m3_1 unit brings its met3 bottom plate up to a met4 strip beside the capacitor. A cap_mim_m3_2 unit placed over it needs a met4 bottom plate that would cover that strip, which shorts OUTP to VGP. Rotating and shifting the upper unit is limited by cap2m.11, because the strip is unrelated met4 that must stay 1.34 um from the upper capacitor, while the upper capacitor must still cover the lower one's contact. That leaves a window of 0.02 um and a wider footprint, so it was not used. The Cint1 units are therefore painted directly as a sandwich in the order below, and Magic extracts them as the same kit devices (W = L = 10.39 um, 111 in parallel on each layer).

| Layer | Net (P side) | Shape |
|---|---|---|
| met3 | OUTP | one plate under the whole array |
| capm with its contact | VGP | one 10.39 um square for each unit, pitch 11.59 um |
| met4 | VGP | one plate, 0.4 um beyond the capacitors |
| capm2 with its contact | OUTP | the same squares |
| met5 | OUTP | one plate, the same size as met3 |

Met3 and met5 are joined through a met4 island and via3 and via4 strips beyond the outer column, 1.8 um from the nearest capacitor. Met4 leaves the array only as a short tab that drops onto the VGP riser, so the virtual ground is shielded above and below. Splitting the met4 plate into one plate for each unit fails cap2m.11 between neighbours and does not lower the extracted coupling.

## Extracted plate coupling inside the units

Magic's extraction adds the met4-to-met3 and met5-to-met4 overlap capacitance under every capacitor on top of the MIM devices, because the capm planes do not shield the metal planes in its capacitance stack. This comes to about 20 fF for each stacked unit, 2.28 pF between OUTP and VGP on each side (4.7 % of Cint1), and it makes up most of the 5.1 pF that signoff reports as the cell's wiring capacitance. The extracted netlist therefore integrates on a slightly larger Cint1 than the silicon will.

# OTA1 layout

`layout/ota1.tcl` draws the first integrator's OTA as rows of kit-generated transistors between two
columns of MIM capacitors. Met1 is kept to the devices, taps and supply straps. Met2 carries the
horizontal tracks, met3 the vertical risers, and met4 the capacitor plates' wires. The cell is
184.7 um by 114.5 um (21,145 um²).

## Floorplan

From the bottom, the core holds these rows:

| Row | Devices |
|---|---|
| D | XMCP/XMCN side by side at the centre line, XMOPN/XMONN at the sides, XMNRP and XMNC |
| C | XMLP/XMLN interdigitated, XMNREF, XMNR1 and XMNCS |
| B0 to B3 | XMIP/XMIN, 16 fingers of each in every row |
| A | XMOPP/XMONP at the sides, the IBIAS mirrors, XMPT and XMPTC above the pair, XMPRD and XMPC |
| switches | 16 transmission gates, NMOS below and PMOS above a shared channel |

The pair and row A share one n-well with an n-tap under every row. Rows C and D and the NMOS
switches have p-taps. The VDD strap runs up the left side of the core and the VSS strap up the
right. Each side has a bus of eight risers for its MIM nets, and the capacitors are stacked
beside it: XCM (two units), XCS, XCB, XCR and XCBR from the bottom, mirrored about the centre line.
The sizes and finger counts are variables at the top of the script.

## Matching

The pair is drawn in groups of two fingers around a shared drain, with the tail on the strips in
between. Rows B0 and B3 run ABBA and rows B1 and B2 run BAAB, so every row is common-centroid
along x and the pair is common-centroid in both axes. A dummy finger at each end of every row has
its gate and both strips on the tail. The loads use the same two-finger groups with a VSS dummy at
each end. Seven groups a side have no exact centroid, so the order ABBAABBAABBAAB leaves 1/7 of a
group between the two loads.

## Traps

- The kit's generator places the gate contacts of a multi-finger device with L under 0.26 um on
  alternate sides of the diffusion. The switches are therefore drawn as single fingers, so that
  every gate contact faces its clock track.
- The loop benches moved the CMFB capacitors across the loop break with
  `alter c.xdut.xcsp.c1` and its three twins. An extracted netlist renumbers its devices (X100
  and so on), so the bench failed on the drawn OTA1 with "no such device or model name". The
  benches now place copies of the CMFB capacitors with negative values beside the cell's own ones
  (named by their nets, which extraction keeps) and their twins beyond the break, with the values
  read from reference instances in the bench. loop1 then gives 79.2 degrees at tt on the
  extracted OTA1 (`signoff run signoff/alcyra_core.toml`), where the schematic gave 86.8 degrees.

## Checks

`signoff run` with a configuration that lists ota1 passes DRC (KLayout and Magic's full rules),
LVS (65 devices and 12 ports) and PEX (2,333 fF of wiring).

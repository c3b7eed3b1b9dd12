# OTA1 layout

The drawing described here was replaced by the one in "OTA1 layout for the folded, chopped first
stage".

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
| B0 and B1 | XMIP/XMIN, 16 fingers of each in every row |
| A | XMOPP/XMONP at the sides, the IBIAS mirrors, XMPT and XMPTC above the pair, XMPRD and XMPC |
| switches | 16 transmission gates, NMOS below and PMOS above a shared channel |

The pair and row A share one n-well with an n-tap under every row. Rows C and D and the NMOS
switches have p-taps. The VDD strap runs up the left side of the core and the VSS strap up the
right. Each side has a bus of eight risers for its MIM nets, and the capacitors are stacked
beside it: XCM (two units), XCS, XCB, XCR and XCBR from the bottom, mirrored about the centre line.
The sizes and finger counts are variables at the top of the script.

## Finger sizes

Magic extracts every finger as a device of its own. Every channel bench simulates OTA1 extracted,
now with its parallel fingers merged into one instance each (doc/notes/chan-07); before that merge
the finger count set a large part of their run time. The pair and the cascodes,
which mirror nothing, are drawn with wide fingers. The mirrors keep the fingers on which their
currents and the output common mode were trimmed. The nf values in `xschem/ota1.sch` follow the
drawing.

| Device | W total (um) | L (um) | Fingers | Reference |
|---|---|---|---|---|
| XMIP, XMIN | 640 | 2 | 32 x 20 um in two rows | none |
| XMCP, XMCN | 80 | 0.5 | 4 x 20 um | none |
| XMLP, XMLN | 21 | 2 | 14 x 1.5 um | XMNREF, 1 x 1.5 um |
| XMPT | 70 | 1.05 | 17 x 4.12 um | XMPB, 2 x 4 um |
| XMPTC | 36 | 1 | 9 x 4 um | XMPC, 2 x 4 um |
| XMOPP, XMONP | 60 | 1 | 15 x 4 um | XMPRD, 1 x 6 um |
| XMOPN, XMONN | 20 | 0.5 | 5 x 4 um | XMNR1, 1 x 4 um |

This takes the extracted netlist from 294 to 218 MOSFETs (fet lines in
`build/signoff/alcyra_core/cells/ota1/flat.spice` after
`signoff run signoff/alcyra_core.toml --only drc,lvs,pex`), and the cell's area is unchanged.

Wide fingers on the mirrors as well gave 154 MOSFETs in a trial layout, but they move the
operating point. The kit's models lose width at every finger edge, so a mirror with fewer, wider
fingers than its reference carries more current. The table gives loop1 at tt on the schematic
(`signoff sim signoff/alcyra_core.toml loop1 --corner tt --schematic`) with only the named nf
values changed.

| Fingers changed | OTA1 supply current (uA) | Output common mode (V) |
|---|---|---|
| none | 100.46 | 0.799 |
| pair 32 x 20 um and cascodes 4 x 20 um | 100.42 | 0.799 |
| loads 4 x 5.25 um | 110.44 | 0.828 |
| XMPT 7 x 10 um | 102.42 | 0.821 |
| XMPTC 3 x 12 um | 101.77 | 0.815 |
| output PMOS 5 x 12 um | 96.28 | 0.799 |
| output NMOS 1 x 20 um | 102.52 | 0.799 |
| all of the above | 112.37 | 0.862 |

The extra 12 uA alone is 21 uW, and the channel meets its power row with 1 uW to spare. The
mirrors can take wider fingers only when their references are resized with them.

## Matching

The pair is drawn in groups of two fingers around a shared drain, with the tail on the strips in
between. Row B0 runs ABBA and row B1 runs BAAB, so every row is common-centroid along x and the
pair is common-centroid in both axes. A dummy finger at each end of every row has its gate and
both strips on the tail. The loads use the same two-finger groups with a VSS dummy at each end.
Seven groups a side have no exact centroid, so the order ABBAABBAABBAAB leaves 1/7 of a group
between the two loads.

## Traps

- Magic's LU.3 requires every p-diffusion to lie within 15 um of an n-tap. A pair row has an
  n-tap below it and the next row's tap above it, so 40 um fingers in one row fail LU.3 in their
  middle. The pair is therefore drawn in two rows of 20 um fingers.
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
LVS (65 devices and 12 ports) and PEX (2,125 fF of wiring).

loop1 on the extracted OTA1 and the bias schematic (`signoff sim signoff/alcyra_core.toml loop1`)
gives these phase margins, against 60 degrees. The figures in parentheses come from the CI run
of commit 4fb0206, before the pair and the cascodes were redrawn.

| Corner | pm_diff_deg | pm_cm_deg |
|---|---|---|
| tt | 80.3 (79.2) | 75.7 (75.5) |
| ss_cold | 87.6 (86.5) | 80.4 (80.2) |
| ss_hot | 78.9 (77.8) | 76.3 (76.1) |
| ff_hot | 72.9 (71.7) | 71.2 (71.0) |

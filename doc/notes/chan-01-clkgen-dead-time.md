# Clock generator dead time

The dead time of the clock generator is set by the four-inverter line that feeds each delayed
phase back into the other side of the NOR latch. The dead time runs from a delayed phase falling
to the other phase rising, and the clocks bench (benches/clocks.sp) measures it with the switch
gates of the channel loaded on every phase. It must be at least 5 ns at every corner (row
deadtime).

The line's inverters are L = 1.9 um long (W = 0.42 um NMOS, 0.84 um PMOS). Every figure below
comes from `signoff sim signoff/alcyra.toml clocks --corner CORNER` on the schematic, one run for
each corner, before and after the line was lengthened from L = 1.6 um.

| Corner | Dead time, L = 1.6 um | Dead time, L = 1.9 um | p1 falling to p2 rising, 1.6 / 1.9 um | Bottom-plate lag, 1.9 um |
|---|---|---|---|---|
| tt | 5.17 ns | 6.95 ns | 6.70 / 8.49 ns | 1.54 ns |
| ss_cold | 7.34 ns | 9.82 ns | 9.68 / 12.16 ns | 2.35 ns |
| ss_hot | 7.58 ns | 10.24 ns | 9.70 / 12.37 ns | 2.14 ns |
| ff_hot | 4.16 ns | 5.61 ns | 5.37 / 6.83 ns | 1.22 ns |

The fast corner sets the length. At L = 1.6 um ff_hot gave 4.16 ns, below the row. A sweep of the
line alone on copies of the generated decks gave 5.35 ns at ff_hot for L = 1.85 um and 6.16 ns for
L = 2.0 um (11.2 ns at ss_hot), so 1.9 um leaves 0.6 ns of margin at ff_hot. Wiring capacitance
from a layout can only lengthen the line.

The slow corners pay for that margin. The dead time spreads by a factor of 1.8 from ff_hot to
ss_hot, because the whole line scales with the corner. Every nanosecond of dead time is taken
from the phases, so the transfer phase (p2 rising to p2 falling) is about half a period minus the
time from p1 falling to p2 rising. That leaves about 89 ns at tt and 85 ns at ss_hot of the
97.7 ns half period, 1.8 ns and 2.7 ns less than with the 1.6 um line. A longer line was not
chosen for that reason.

The delayed phases fall 1.2 to 2.4 ns after their phases, which is the bottom-plate lag.

## Planted fault

tests/faults/clkgen_no_dead_time.patch connects the latch to p1 and p2 instead of the line's
outputs. It was regenerated for the 1.9 um schematic and applied to a copy of the project. The
clocks bench on that copy gave -1.06 ns at tt and -1.49 ns at ss_hot, so p2 rises before p1d
has fallen and row deadtime misses.

## History

The first clock generator used the same line at L = 1 um and gave 2.5 ns at tt. Lengthening it to
1.6 um gave 5.2 ns at tt but only 4.2 ns at ff_hot, while the row then asked for 2.5 ns only. The
row now asks for 5 ns.

The first netlist of this cell also carried two instances each of MNB1, MNB2, MPB1 and MPB2,
because the latch and the drivers were given the same names. The drivers are now MND and MPD.

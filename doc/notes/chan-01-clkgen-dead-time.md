# Clock generator dead time was half its target

The first clock generator used a four-inverter dead-time line at L = 1 um. With the switch gates
of the channel loaded on every phase (benches/clocks.sp), the dead time from a delayed phase falling
to the other phase rising came out at 2.5 ns at tt, which is the limit for every corner and half
the 5 ns target.

The line's inverters were lengthened to L = 1.6 um. The clocks bench then gives 5.2 ns at tt,
4.2 ns at ff_hot and 7.3 ns at ss_cold (signoff sim, schematic). The delayed phases fall 1.5 ns
after their phases at tt.

The first netlist of this cell also carried two instances each of MNB1, MNB2, MPB1 and MPB2,
because the latch and the drivers were given the same names. The drivers are now MND and MPD.

Design review
=============

The plan of the channel was reviewed by reading and calculation before any
circuit was drawn, again later against the specification alone, once more
on the first channel in transistors (D1 to D10), and on the channel with
its core drawn and its model built (E1 to E10). Each
finding below is a case that fails, worked through with numbers. The table
gives the fix and the bench or run that covers it. A row whose cover is not
built yet stands in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Cf and CF, reset to VCM, reconnect to OTA3's output at the start of
       p2. At the -6 dBFS peak the pin drops about 145 mV and a class-A
       output stage slews for 35 to 40 ns, so the per-cycle mean of the pin
       carries HD3 of about -45 dBc. A bench that samples the pin at the
       end of p2 hides it.
     - serious
     - Class-AB second stage in every OTA. The tone bench judges the
       per-cycle mean of the pin waveform, never a sample. See also C1.
     - tone (function_tt, function, distortion); match (not built)
   * - R2
     - The OTAs' sampled wideband thermal noise folds into the band and
       adds 15 to 18 µV. A .noise run integrated to 20 kHz shows about
       2 µV and passes falsely.
     - serious
     - Cdamp and Cin raised to 4 pF, Cm set by noise. The noise bench
       integrates each OTA's closed-loop .noise over its whole bandwidth,
       folds it by the OSR with the in-band gain to the output, and adds
       kT/C from the capacitor values read from the netlist. The model
       adds the same estimate as seeded white and 1/f sequences.
     - noise; model (model.sndr_db)
   * - R3
     - Each OTA moves 1.4 to 2.9 pC per side in both phases, including the
       recharge of the next stage's sampling capacitors while holding. A
       class-A output stage slews past the phase.
     - serious
     - Class-AB output stages. The settle benches time both phases and
       report the worse.
     - settle1, settle2, settle3
   * - R4
     - The bottom plates kick OTA1's virtual ground by about 0.4 V per
       side, so settling to 0.1% takes 8.9 time constants, not 6.9.
     - serious
     - Crossover raised to 20 MHz. A settle measure fails when its band is
       not reached before the real phase ends, and its band is 0.1% of the
       stage's integrating step in both phases, because the holding phase
       nets almost no step of its own.
     - settle1, settle2, settle3
   * - R5
     - Phase margin measured while integrating only. While holding, the
       feedback factor rises to 0.99 and 60 degrees falls to about 53.
     - serious
     - The loop benches measure both switch states, differential and
       common mode, and report the lower margin.
     - loop1, loop2, loop3
   * - R6
     - With the switches frozen, virtual grounds and CMFB nodes see only
       capacitors. The operating point comes from gmin, the OTA sits at a
       rail and no crossover is found.
     - serious
     - Frozen-phase benches give those nodes a bench DC path, compare the
       operating point with a settled transient and fail beyond 5 mV or
       when no crossover is found.
     - loop1, loop2, loop3, noise
   * - R7
     - Class-A output stages fast enough for R3 need about 0.9 mW.
     - serious
     - Class-AB output stages, a tracking nulling resistor and
       weak-inversion input pairs. Power is taken from a transient after
       start-up.
     - power
   * - R8
     - The whole-channel runs would take about 374 CPU-minutes, because the
       offset runs started from an operating point with no DC path around
       the integrators.
     - serious
     - The offset and full-scale runs start from the settled common mode
       (``.ic`` on every integrator output and virtual ground, each CMFB
       input tied to its reference in the operating point) and last 96 and
       160 cycles, because each sample's own offsets need about 70 cycles to
       leave the filter. The settle runs start at the settled levels of the
       stage outputs and reach their step after 20 cycles. The co-simulated
       modulator is clocked from a digital vector file, not through a bridge
       on the analog clock. The tone bench is the only long transistor run
       (640 cycles). The CI script prints its own wall time
       (doc/notes/chan-06).
     - offset, fullscale, CI wall time
   * - R9
     - The biquad's inner node swings beyond its range for an all-zeros to
       all-ones stream, exactly where settle2 would be judged.
     - minor
     - The modulator clips its input, and the settle benches step the bit
       density from -0.6 to +0.6, inside the clip. CA is scaled so that the
       inner node equals the output at DC.
     - settle1, settle2, settle3
   * - R10
     - Ramping VDD with the references already up forward-biases the PMOS
       reference switches into an unpowered well.
     - minor
     - The startup bench ramps VDD, the references, VCM, VCMI, IBIAS's
       supply and the clock, reset and bit levels together.
     - startup
   * - C1
     - At the start of p2 the freshly reset Cf and CF draw about 2 pC from
       the pins at a -6 dBFS peak. The glitch follows the signal, and its
       area must be linear to 0.3% for 80 dB, which an overdriven class-AB
       stage cannot do.
     - serious
     - Transmission gates from OTA3's output to the pins close in p1 only.
       OTA3 integrates with the pins attached and the pins hold on their
       2 pF in p2, so the recharge never reaches them. The gates add a
       sampled kT/C of 2 pF per side, which the noise bench counts.
     - tone (function_tt, function, distortion)
   * - C2
     - The planned model is linear, so the transistor tone run (distortion
       without noise) and the model (noise without distortion) can each
       pass while their sum misses 80 dB.
     - serious
     - The model takes its OTA gains and a table of settling shortfall
       against step size in both phases from block runs at each corner, so
       the transistors' level-dependent settling enters model.sndr_db
       together with the noise estimate (doc/notes/model-01). The match bench
       compares the model with the transistors cycle by cycle.
     - model (sndr), match (model_match)
   * - C3
     - PCM full scale mapped to a bit density of 1 while the modulator
       clips at 0.6, so the channel clipped at 0.96 Vpp against the 1.6 Vpp
       full scale.
     - serious
     - PCM full scale maps to a density of 0.6 and the DAC packet is raised
       by 1/0.6 (Cd/Cdamp = 10/9), so 0.6 gives 0.8 V differential. The
       capacitors were rescaled with the swing, charge and noise budgets.
     - full_scale, tone
   * - C4
     - With the input mapped as in C3, an NTF with an out-of-band gain of
       1.5 resets on a DC input at full scale (94 resets in 65,536 clocks)
       and diverges near a density of 0.58.
     - serious
     - The out-of-band gain is 1.4. The synthesis script runs full-scale
       DC, tones and clipped over-range tones before it writes the
       package, and refuses a set that resets. The in-band quantization
       noise rises by about 5 dB and stays far below the noise budget.
     - tests/test_ntf.py, tests/test_modulator.py
   * - D1
     - The noise estimate divided the in-band flicker by the OSR. The frozen
       networks hold 17 to 24 µV below 20 kHz at the OTA outputs, which reach
       the pins with the stages' DC noise gains of 2.1 and 2, so the channel
       was near 40 µV, not 28 µV. OTA3's holding-phase noise was not
       simulated.
     - serious
     - The noise post script integrates the in-band spectrum of each OTA
       undivided, weighted by the gain of a slow input noise to the pins over
       frequency, folds only what lies above 20 kHz, and adds OTA3 frozen in
       p2. The circuit fix (quieter loads, or chopping) is not done, so the
       row stays open.
     - noise; tests/test_meas_noise.py, tests/test_noise_post.py;
       doc/notes/noise-03-inband-flicker.md
   * - D2
     - Each OTA made three to four times the white input noise of its input
       pair, mostly from the NMOS loads.
     - serious
     - Not fixed. The cascoded loads of the present OTAs cut the in-band
       terms of OTA1 and OTA2 from 30.8 and 24.5 µV to about 20 and 18 µV at
       tt, but the loads still dominate. OTA1's loads at four times the area
       cut its in-band term to 11.6 µV and slowed settle1 by 4 ns, and were
       not kept. Without any flicker the folded white terms and kT/C still
       sum to 28.2 µV at tt, so the row needs chopping, quiet loads and a
       larger Cm together, which the power row does not leave room for
       (doc/notes/noise-04-quieter-loads.md).
     - noise (open after three attempts, listed)
   * - D3
     - The estimate folded body-resistance noise above the switch bandwidth
       and multiplied output noise, not input-referred noise, by the noise
       gain.
     - minor
     - Output noise is referred to the input with β from the frozen network,
       and closed switches are noiseless resistors of the kit devices' on-
       resistance at the corner. The hand calculations stand in the noise
       note.
     - noise; doc/notes/noise-03-inband-flicker.md
   * - D4
     - The packets of 4.3 pC per side throw OTA1's output 0.47 V the wrong
       way within 10 ns, and the stage slews at 5 to 7 V/µs for 55 to 60 ns.
     - serious
     - Current-buffer compensation lets the first-stage node swing freely,
       and a three times wider output PMOS sources the packet back. The slew
       now ends 25 to 35 ns after the edge. A ramped short and an adaptive
       input stage were tried and did not help (doc/notes/ota-05-current-
       buffer-compensation.md).
     - settle1, settle2, settle3; tone (function_tt)
   * - D5
     - A pole-zero doublet of the nulling device and a slow common-mode loop
       gave a 40 ns tail.
     - serious
     - The nulling device is gone, so no zero has to follow the load-
       dependent second pole. A common-mode path through the output stage is
       not built. The common mode dips by about 110 mV during the slew and
       returns with about 30 ns, and its overshoot leaks into the
       differential tail (doc/notes/ota-06-cascode-bias.md).
     - loop1, loop2, loop3; settle1, settle2, settle3 (open, listed)
   * - D6
     - The CMFB has no error gain, so the output common mode sat 13 mV off
       VCM at tt and 46 to 61 mV off at ss_hot.
     - serious
     - The CMFB mirror ratios were trimmed so that every OTA holds its output
       within 7 mV of VCM at tt in the loop benches. The loop benches give
       0.78 to 0.825 V at the other corners, so a common-mode error amplifier
       or a replica-set tail is still needed. The offset bench now prints
       each OTA's output common mode under mismatch: in CI with the drawn
       core extracted the 20 samples at tt give sigmas of 9.2, 8.2 and
       7.1 mV for OTA1 to OTA3 and values from -23 to +17 mV.
     - loop1, loop2, loop3 (settled output levels); startup (open, listed)
   * - D7
     - No budget tied noise, power and settling together once the charges
       grew.
     - minor
     - doc/budget.md holds the measured figures per OTA and the totals, with
       the runs that made them.
     - doc/budget.md
   * - D8
     - settle1 took its band from a start that still moved, so the band was
       31% too wide. The loop and noise benches left out the output wire
       loads and used 100 Ω switches.
     - serious
     - The settle benches stretch the phase before the measured one and take
       the step between two settled levels, with a test that catches an
       unsettled start. The noise bench loads each OTA with its neighbours'
       capacitors, wire loads and measured switch resistances. The loop
       benches carry the output wire loads and 800 Ω closed switches, a top-
       plate switch and a bottom-plate gate in series.
     - settle1 to settle3, tests/test_settle_post.py; noise; loop1 to loop3
   * - D9
     - The clocks row asked for 2.5 ns of dead time where 5 ns is stated, and
       ff_hot gave 4.2 ns.
     - minor
     - The dead-time lines were lengthened to L = 1.9 µm and the row raised
       to at least 5 ns. The clocks bench gives 6.95, 9.82, 10.24 and 5.61 ns
       at tt, ss_cold, ss_hot and ff_hot.
     - clocks (deadtime); planted fault
       tests/faults/clkgen_no_dead_time.patch
   * - D10
     - ``make channel`` stopped before its table when a row missed.
     - minor
     - The target prints the table in every case and keeps the exit status of
       signoff. The README says how the tone's SNDR and the distortion row
       are measured.
     - make channel; README
   * - E1
     - The first-stage loads sat at the edge of triode: xn held the output
       NMOS gate near 0.45 V, so the cascode sources settled at 0.11 to
       0.14 V and a load gave 27.3 of its 30.5 µA saturated current with
       g_ds twenty times its saturated value. Noise, common-mode gain and
       settling at ss_cold all suffered.
     - serious
     - The pairs of OTA1 and OTA2 are folded into the NMOS cascode sources
       under long PMOS top sources, and both output gates hang from xn
       through refreshed switched-capacitor level shifts, so xn idles at
       VCM (OTA1) or 0.9 V (OTA2). The least V_DS - V_DSAT of loads,
       cascodes and top sources is 152 to 183 mV for OTA1 over the four
       corners. OTA2's fixed loads now work in triode (doc/notes/ota-10).
       The stages' white noise is still 3.0 and 4.2 times their pairs',
       against twice (doc/budget.md). A folded OTA3 was slower and noisier
       than the former one and is not kept, so OTA3 is still open.
     - loop1 to loop3 (headroom_mv); doc/notes/ota-07 to ota-10
   * - E2
     - The budget listed each OTA's excess white noise over its pair as not
       measured.
     - serious
     - The noise bench prints each device's white noise at 1 MHz in the
       frozen network and the excess over the pair found by its gate nets
       (otaN_white_excess). doc/budget.md keeps the table for the former and
       present OTAs.
     - noise; tests/test_noise_bench.py; doc/budget.md
   * - E3
     - OTA1 and OTA2 took their refresh capacitors (CR, CBR) at the packet
       edge, because every OTA used the same P1 and P2 ports.
     - serious
     - The OTAs have a holding phase port PH and an integrating phase port
       PI. Refresh capacitors recharge in PI and join the output stage in
       PH. The channel wires OTA1 and OTA2 with PH = p1 and OTA3 with
       PH = p2.
     - spice/frontend.spice, spice/filter.spice; noise (stage_ports test)
   * - E4
     - The CMFB had no error gain: the output common mode sat 46 to 61 mV
       off VCM at ss_hot and start-up missed at ss_cold and ff_hot.
     - serious
     - Each OTA senses its common mode by switched capacitors into an error
       stage: OTA1 steers part of its tail fast and moves the load gates
       slowly, OTA2 drives short common-mode loads from a PMOS error pair.
       Their loop benches hold the output common mode within 8.4 mV of VCM
       at every corner. The common-mode crossovers are 3.5 and 11.5 MHz at
       tt, short of 15 MHz, and OTA3 keeps its former CMFB. OTA1's slow
       path is current-limited, which removed its start-up latch; start-up
       is met at tt and missed at ss_cold, where the biquad stays clipped
       (doc/notes/startup-01).
     - startup; loop1 to loop3; doc/notes/ota-07 to ota-10, startup-01
   * - E5
     - The in-band flicker of OTA1 and OTA2 (20.3 and 17.6 µV at the pins)
       exceeded the whole limit.
     - serious
     - OTA1 and OTA2 are chopped at fs/2: one chopper at the pair's gates,
       one between the fold nodes and the cascode sources. A divider in the
       clock generator flips CH in the dead time after p2d falls. The noise
       estimate moves the chopped devices' flicker out of the band. The
       in-band terms fell to 6.4 and 9.7 µV, of which 5.5 and 7.2 µV is
       flicker of the devices outside the choppers, against 3 µV each.
       The tone at tt, read for the chopper: the noiseless record holds an
       in-band residual near -88.6 dBFS (82.1 dB SNDR), which falls to
       -104.7 dBFS (98.2 dB) with both choppers held, so the residual comes
       from the chopping (folded quantization noise is suspected, not
       measured); on the 5 kHz tone of E11 the function row misses at
       every corner (CI of commit 3011fe3) and is open.
     - noise (otaN_flicker_uv); clocks (chop_window);
       tests/test_meas_noise.py; doc/notes/noise-06; tone (function),
       doc/notes/chan-08
   * - E6
     - The output gates hold the pins for half the cycle, so the held
       kT/C and OTA3's sample weigh heavily and the gates limit HD3.
     - serious
     - Covered by the next stage of the design (a short output hold). The
       noise estimate already weighs the held samples by the hold fraction.
     - noise; doc/notes/noise-05
   * - E7
     - Signal scaling leaves the stages' noise gains unused.
     - serious
     - Covered by the next stage of the design (bit density near 0.67 of
       full scale and rescaled capacitors).
     - not built
   * - E8
     - Each OTA spends 15 to 16 µA on its own bias branches.
     - minor
     - Not built. The present OTAs keep their own branches at about 1 to
       1.5 µA each as diode replicas, ready to move into one generator.
     - not built
   * - E9
     - Settling at the packet edge is a slew that the pair's linear range
       cannot follow.
     - serious
     - With E1 and E4 in, settle1 is 76.9 ns at tt, set by the main
       crossover rather than by slew. No tail boost is built yet; the slow
       corners and settle2 and settle3 still miss.
     - settle1 to settle3; doc/notes/ota-07 to ota-09
   * - E10
     - The noise estimate folded β times the OTA output up to 10 GHz,
       although the sampling switches cut off near 44 to 66 MHz, and
       weighed the held pins as a full-cycle hold.
     - serious
     - The noise bench takes .noise of the charge-weighted voltage across
       the sampling capacitors and weighs a held sample by its hold fraction
       (0.54). The present circuits came to 34.6 µV at tt against 38.7 µV.
       The frozen decks hang each virtual ground from its battery through a
       choke, so the switches' junction leakage at 85 C moves no node of
       the operating point (doc/notes/noise-bench).
     - noise; tests/test_meas_noise.py, tests/test_noise_post.py;
       doc/notes/noise-05
   * - E11
     - The 20 kHz tone put every harmonic above the band, hiding in-band
       distortion.
     - serious
     - 5 kHz tone with the quantization noise fitted out; output gates four
       times wider. After three attempts function still misses.
     - tone; doc/notes/chan-09

One fault was found while the plan was written. The feedforward
coefficients sketched in "18-bit Sigma-Delta DAC: practice with 128x
oversampling" (section 2.4) are unstable when simulated as written, so the
modulator takes its coefficients from the project's own NTF synthesis.

Design review
=============

The plan of the channel was reviewed by reading and calculation before any
circuit was drawn, and again later against the specification alone. Each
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
       kT/C from the capacitor values read from the netlist.
     - noise; model (not built)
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
       (``.ic`` on every integrator output) and last 64 and 160 cycles. The
       tone bench is the only long transistor run (2,304 cycles). The CI
       script prints its own wall time.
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
     - The model must take level-dependent gain and settling error from
       block runs at each corner and add the tone bench's distortion power
       before it judges model.sndr_db. The model is not built yet.
     - model (not built, listed as pending)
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

One fault was found while the plan was written. The feedforward
coefficients sketched in "18-bit Sigma-Delta DAC: practice with 128x
oversampling" (section 2.4) are unstable when simulated as written, so the
modulator takes its coefficients from the project's own NTF synthesis.

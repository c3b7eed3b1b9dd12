# OTA second cut: loop benches and compensation

The three OTAs share one topology and differ in their current ratio, their Miller capacitor and the width of the nulling device. Each has an LVT PMOS input pair at L = 2 um with its wells at VDD, NMOS loads mirrored from the replica MNREF, a CMFB that steers half of the tail through MNC and the mirror MPC/MPTC, and a class-AB output stage that idles at about 11 uA per side. The PMOS output gate follows the first-stage node through the level-shift capacitor CB, which CBR refreshes in p1. The Miller capacitor is in series with a triode NMOS (MZP, MZN) whose gate comes from the replica stack MNR2/MNR1. The VCMBRK source of the first cut is gone, so the cell holds no bench element.

| Device | OTA1 | OTA2 | OTA3 |
|---|---|---|---|
| Input pair MIN, MIP (L = 2 um) | 640 um, 64 fingers | 960 um, 96 fingers | 384 um, 48 fingers |
| Load and tail fingers per MNREF finger | 11 | 16 | 6 |
| Tail current | 48 uA | 70 uA | 26 uA |
| Nulling device MZP, MZN (L = 0.5 um) | 3.5 um | 4.5 um | 2.5 um |
| Miller capacitor | 3.5 pF | 4.9 pF | 1.85 pF |
| CMFB mirror MNC, MPC | 2 fingers | 2 fingers | 2 fingers |

The three schematics keep the same drawing, so a change made in one cell is easy to carry into the other two.

## Loop benches

The benches loop1, loop2 and loop3 settle the stage with the clocks running for 40 cycles, then freeze each switch state in turn and break the loop at the two OTA outputs. The differential loop is measured with the two probe pairs driven in antiphase, and the common-mode loop with the same probes driven in phase. In both cases a voltage run and a current run are combined into the return ratio. The common-mode probes cut every common-mode path that passes through the outputs, which includes the path through the integrating capacitors and the input common mode.

The CMFB sense capacitors CS and CR sit on the output node inside the cell, so a probe at the pins would leave the CMFB loop closed. Before the ac runs, the bench sets those capacitors to zero and places capacitors of the same value outside the cell, from the far side of the probes to vcmfb. CR joins them only in the state where p2 connects it to the output.

Each bench prints pm_diff_deg and pm_cm_deg (the lower of the two states), the crossovers, the DC gain and the OTA supply current idd_ua, which includes the 4 uA drawn by the IBIAS pin. It fails when the operating point of a frozen state differs from the settled transient by more than 5 mV or when a loop has no crossover. One bench runs in about a minute. You run one at one corner with a private configuration that lists the cells bias, ota1, ota2 and ota3:

```
signoff sim /tmp/run_X/loops.toml loop1 --corner tt
```

## Failures met and their fixes

**Ideal switches open in ac.** The sw model of ngspice follows the dc level of its control in an operating point, but it stays open in an ac analysis. The first-cut bench therefore measured the OTA without its input capacitors and without its load, with a feedback factor near 1. Every switch of the bench now has a resistor beside it that the frozen state sets to 100 ohm or 1 Tohm. The figures in the first-cut note and the early figures of this cut were taken without those capacitors and do not describe the stage.

**Nulling device.** With the real loads, the second pole of every OTA lies near 7 MHz, and the zero of the nulling device must sit on it. A wider device lowers the resistance, moves the zero up and lowers the crossover. At W = 7 um OTA1 crossed at 8.9 MHz with 52 degrees, at 4 um at 14.7 MHz with 69 degrees and at 3 um at 21.3 MHz with 59 degrees. The chosen widths trade the crossover against the margin, and the crossover is still below 20 MHz in OTA2 and OTA3.

**Common-mode loop peaking near 100 MHz.** With the input pair's wells tied to the tail, the drain junctions of the pair coupled the input common mode into xp and xn. Through the nulling resistor that path lifted the common-mode loop gain above unity between 80 and 170 MHz, and the margin computed from the unwrapped phase fell to -240 degrees. The wells now go to VDD, which removes the coupling and lifts the tail voltage by about 0.15 V. This was found before the switch fix above, and it has not been repeated with the wells at the tail since.

**Output common mode off by 25 mV.** The first cut used a 0.5 um wide MNREF against 3 um load fingers, and the tail, the loads and the CMFB mirror used different ratios. The tail then balanced the loads only with vcmfb away from vref. MNREF, MNC and the loads now use 1.5 um fingers, the tail halves and the loads use one ratio, and MPT is drawn at L = 1.05 um to offset its larger drain voltage against MPB. The settled output common mode is 0.80 to 0.81 V at tt.

**DC gain read 3.6 dB low.** The bench held the PMOS output gates at fixed levels through large resistors, so at DC only the NMOS half of the output stage gave gain. The DC paths of gp and gn now follow xp and xn with the settled level shift, as the refresh makes them in the circuit.

**Low DC gain.** At L = 1 um the output conductance of the input pair set the first-stage gain, and the DC gain was 69.5 dB. At L = 2 um it is 75 dB. A cascode was not needed.

**Common-mode margin of OTA2.** The gate of MPTC loads the diode MPC, and at 2 uA that pole sat near the common-mode crossover. MNC and MPC are now two fingers each, which doubles their current and the pole frequency and keeps the loop gain. Each OTA pays 2.2 uA for it.

## Results

The figures come from `signoff sim` with the schematics, one run per bench and corner. The phase margins are the lower of the two switch states, the crossovers are those of the integrating state.

| Figure | Corner | OTA1 | OTA2 | OTA3 |
|---|---|---|---|---|
| Differential phase margin | tt | 66.3 deg | 66.0 deg | 63.6 deg |
| Common-mode phase margin | tt | 67.5 deg | 63.2 deg | 64.1 deg |
| Differential crossover, integrating | tt | 17.7 MHz | 15.8 MHz | 11.7 MHz |
| Differential crossover, holding | tt | 17.7 MHz | 18.3 MHz | 15.2 MHz |
| DC gain | tt | 75.1 dB | 75.1 dB | 75.0 dB |
| Supply current with IBIAS | tt | 83.0 uA | 104.8 uA | 61.2 uA |
| Differential phase margin | ss_cold | 65.7 deg | 65.6 deg | 64.1 deg |
| Common-mode phase margin | ss_cold | 71.1 deg | 69.3 deg | 70.3 deg |
| Differential phase margin | ss_hot | 64.9 deg | 64.1 deg | 62.9 deg |
| Common-mode phase margin | ss_hot | 68.2 deg | 64.5 deg | 65.8 deg |
| Differential crossover, integrating | ss_hot | 14.6 MHz | 13.3 MHz | 9.8 MHz |
| Differential phase margin | ff_hot | 63.3 deg | 62.8 deg | 60.2 deg |
| Common-mode phase margin | ff_hot | 61.9 deg | 57.1 deg | 58.9 deg |

The integrating margins at tt are 68.0, 69.3 and 68.0 degrees. The common-mode margins of OTA2 and OTA3 miss 60 degrees at ff_hot, and the crossovers fall to 10 to 15 MHz at ss_hot. The settle benches and their failure are described in the note on channel settling. Every supply current is 5 to 9 % above its budget (78, 100 and 56 uA with IBIAS), mostly because the output stages idle at 11 uA per side and the CMFB mirrors take 4.4 uA.

# Post scripts of the analog benches

Three scripts turn what a bench writes into figures. Each runs from the project root, reads its input from the run folder ($SIGNOFF_DIR) when you give a relative file name, prints its figures as `name = number`, and exits non-zero with a message on standard error when the input is missing, garbled, NaN or too short. Progress lines start with the script name and never contain an equals sign, so signoff does not take them for figures.

Waveforms are read from ngspice `wrdata` files. Both the paired layout (time and value for each vector) and `wr_singlescale` with or without `wr_vecnames` are accepted, and the first vector is used.

## Tone

```
python3 scripts/tone_post.py --file tone.txt --start T0 [--period 195.3125e-9] [--cycles 2048] [--tone-bin 3] [--band 20e3] [--harmonics 5]
```

The deck writes `wrdata tone.txt v(outp,outn)` and must run to at least T0 + 2048 periods. T0 is the time of the clock edge that starts the first recorded cycle.

| Figure | Meaning |
|---|---|
| sndr_db | in-band SNDR of the per-cycle means |
| tone_dbfs | tone amplitude relative to 0.8 V peak differential |
| thd_dbc | harmonics 2 to 5 together, in or out of band |
| hd2_dbc to hd5_dbc, hd_max_dbc | each harmonic and the largest one |
| offset_mv | differential DC of the record |

## Settling

```
python3 scripts/settle_post.py --file settle.txt --phase-ns 97 --window NAME:START:END [--window ...] [--band 1e-3] [--step-from NAME] [--level-from START:END]
```

Each window is a stretched phase in seconds. The final value is the time-weighted mean of the last 10 % of the window. The initial value is the value at START, or, with `--level-from`, the settled level at the end of the stretched phase before the window, which must end where the window starts and must itself be settled within the band. `--step-from` takes the band of every window from the step of one window, because the holding phase nets almost no step of its own. The settling time runs from START to the last time the output enters the band of ±band·|step| around the final value. The script prints `settle_NAME_ns` for each window and `settle_ns` for the slowest. It fails when the last 10 % of a window moves by more than the band, or when a window settles later than `--phase-ns`.

## Noise

```
python3 scripts/noise_post.py [--log run.log] [--netlist $SIGNOFF_NETLIST] [--temp $SIGNOFF_TEMP] [--cap-corner $SIGNOFF_CAP] [--osr 128] [--load 2e-12]
```

The noise bench writes each OTA's closed-loop output noise spectrum. The script integrates the part below 20 kHz undivided, weighted by the gain of a slow input noise to the pins, folds the part above the band into it (variance divided by the OSR, with the sampled gain of each phase), and adds the kT/C of the switched-capacitor network and of the output pins sampled onto their 2 pF loads. The noise bench guide and the in-band flicker note give the method and the gains.

It prints, for each OTA, its in-band term (`ota1_inband_uv`) and its folded term (`ota1_folded_uv`), the OTA3 holding term (`ota3_hold_uv`), `ktc_uv` and `hold_uv`, the capacitances it used in pF, and their sum in power as `inband_uv`.

The capacitors are read from the netlist. Every instance of `sky130_fd_pr__cap_mim_m3_1` or `sky130_fd_pr__cap_mim_m3_2` whose name is X, then a capacitor name, then P or N for the side, then an optional index and an optional suffix (for example XCdP1a, XCdP10b or XCint1Pa) counts toward that capacitor. Case is ignored. Each instance is valued from its W and L in µm and multiplied by its m, with the area capacitance and edge growth of the kit's MIM model at the capacitor corner. The two sides must agree to 1 %.

| Name | Capacitor | Needed for noise |
|---|---|---|
| Cd | DAC charge packet | yes |
| Cdamp | first integrator damping | yes |
| Cin | biquad input | yes |
| Cfb | feedback from OTA3 into OTA2 (Cf) | yes |
| Cint1, CA, CB | integrating capacitors | no |
| Cc | coupling from OTA2 into OTA3 | no |
| Cq | damping around OTA3 (CF) | no |

Note that ngspice folds case, so names such as Cf and CF cannot both be used in one subcircuit. An extracted netlist that loses these instance names cannot be read this way.

# Corner crossings

These figures come from `make crossings`, which runs the tone, settle1 to settle3 and loop1 to
loop3 benches once at the supply, temperature and process combinations that CI does not run.
They are not part of CI and gate nothing. Every figure is listed, met or not, against the limit
of its row. scripts/crossings_doc.py writes this file from the run's values and log.

Run: `signoff sim signoff/crossings/alcyra_crossings.toml tone settle1 settle2 settle3 loop1 loop2 loop3 --corner ff_cold,tt_low,tt_high,sf,fs -j 6` on the cells of commit 4fb0206 (the make crossings command with six cores), while other simulations shared the machine and before the tone deck used the KLU solver, so every tone run reached the bench's 30-minute limit of that time.

| Combination | Process, supply, temperature |
|---|---|
| ff_cold | ff, 1.98 V, -40 C |
| tt_low | tt, 1.62 V, 27 C |
| tt_high | tt, 1.98 V, 27 C |
| sf | sf, 1.8 V, 27 C |
| fs | fs, 1.8 V, 27 C |

| Row | Limit | ff_cold | tt_low | tt_high | sf | fs |
|---|---|---|---|---|---|---|
| settle1 | at most 80 ns | 75.04 (met) | 93.68 (missed) | 91.37 (missed) | 93.44 (missed) | 91.63 (missed) |
| pm_diff1 | at least 60 deg | 80.67 (met) | 77.85 (met) | 80.35 (met) | 79.28 (met) | 78.74 (met) |
| pm_cm1 | at least 60 deg | 75.68 (met) | 74.86 (met) | 76.12 (met) | 75.41 (met) | 75.12 (met) |
| pm_diff2 | at least 60 deg | 98.41 (met) | 95.73 (met) | 98.04 (met) | 98.16 (met) | 95.69 (met) |
| pm_cm2 | at least 60 deg | 80.99 (met) | 81.19 (met) | 81.75 (met) | 82.57 (met) | 79.72 (met) |
| pm_diff3 | at least 60 deg | 93 (met) | 89.3 (met) | 91.66 (met) | 91.31 (met) | 89.71 (met) |
| pm_cm3 | at least 60 deg | 76.2 (met) | 75.88 (met) | 76.95 (met) | 78.02 (met) | 74.47 (met) |

The drawn cells (dac, dac_array, integrator, ota1) were simulated from their extracted netlists and the other cells from their schematics.

Rows the run could not measure, as signoff printed them:

- row settle2, not measured: 2 of 5 runs gave no value: at tt_low, the post of bench settle2 exited with 1: settle_post: window integrating settles in 99.98 ns, after the real phase of 97 ns ends; see build/crossings/spec/settle2/tt_low/post.log
- row settle3, not measured: 1 of 5 runs gave no value: at tt_low, the post of bench settle3 exited with 1: settle_post: window holding settles in 104.3 ns, after the real phase of 97 ns ends; see build/crossings/spec/settle3/tt_low/post.log
- row function_tt, not measured: 5 of 5 runs gave no value: at ff_cold, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/spec/tone/ff_cold/run.log
- row function, not measured: 5 of 5 runs gave no value: at ff_cold, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/spec/tone/ff_cold/run.log
- row distortion, not measured: 5 of 5 runs gave no value: at ff_cold, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/spec/tone/ff_cold/run.log

Every run, as signoff printed it:

- settle1 ff_cold: settle_integrating_ns=75.042, settle_holding_ns=72.967, settle_ns=75.042
- settle1 tt_low: settle_integrating_ns=75.958, settle_holding_ns=93.681, settle_ns=93.681
- settle1 tt_high: settle_integrating_ns=91.317, settle_holding_ns=91.371, settle_ns=91.371
- settle1 sf: settle_integrating_ns=93.439, settle_holding_ns=86.193, settle_ns=93.439
- settle1 fs: settle_integrating_ns=91.63, settle_holding_ns=85.554, settle_ns=91.63
- settle2 ff_cold: settle_integrating_ns=82.081, settle_holding_ns=57.857, settle_ns=82.081
- settle2 tt_low: the post of bench settle2 exited with 1: settle_post: window integrating settles in 99.98 ns, after the real phase of 97 ns ends; see build/crossings/spec/settle2/tt_low/post.log
- settle2 tt_high: settle_integrating_ns=96.969, settle_holding_ns=69.624, settle_ns=96.969
- settle2 sf: the post of bench settle2 exited with 1: settle_post: window integrating settles in 107.6 ns, after the real phase of 97 ns ends; see build/crossings/spec/settle2/sf/post.log
- settle2 fs: settle_integrating_ns=94.26, settle_holding_ns=73.814, settle_ns=94.26
- settle3 ff_cold: settle_integrating_ns=59.353, settle_holding_ns=57.322, settle_ns=59.353
- settle3 tt_low: the post of bench settle3 exited with 1: settle_post: window holding settles in 104.3 ns, after the real phase of 97 ns ends; see build/crossings/spec/settle3/tt_low/post.log
- settle3 tt_high: settle_integrating_ns=71.628, settle_holding_ns=74.864, settle_ns=74.864
- settle3 sf: settle_integrating_ns=95.861, settle_holding_ns=85.586, settle_ns=95.861
- settle3 fs: settle_integrating_ns=74.11, settle_holding_ns=82.702, settle_ns=82.702
- loop1 ff_cold: idd=0.00010673, idd_ua=106.73, h_oap=0.79755, h_oan=0.79755, h_vgp=0.50087, h_vgn=0.50087, h_cmfb=0.73085, h_cms=0.73085, h_gp=1.4348, h_gn=1.4349, h_xp=0.54668, h_xn=0.54666, i_oap=0.79663, i_oan=0.79663, i_vgp=0.5, i_vgn=0.5, i_cmfb=0.73083, i_cms=0.73083, i_gp=1.4346, i_gn=1.4346, i_xp=0.54681, i_xn=0.54679, op_error_mv=0.334, pm_diff_int_deg=85.449, fc_diff_int_mhz=26.963, pm_diff_hold_deg=80.667, fc_diff_hold_mhz=28.503, gain_db=78.044, pm_diff_deg=80.667, pm_cm_int_deg=78.251 and 4 more
- loop1 tt_low: idd=9.6774e-05, idd_ua=96.774, h_oap=0.8014, h_oan=0.8014, h_vgp=0.50024, h_vgn=0.50024, h_cmfb=0.71495, h_cms=0.71495, h_gp=1.1176, h_gn=1.1176, h_xp=0.52189, h_xn=0.52187, i_oap=0.80115, i_oan=0.80115, i_vgp=0.5, i_vgn=0.5, i_cmfb=0.71499, i_cms=0.71499, i_gp=1.1174, i_gn=1.1175, i_xp=0.52191, i_xn=0.52189, op_error_mv=0.167, pm_diff_int_deg=83.126, fc_diff_int_mhz=18.277, pm_diff_hold_deg=77.854, fc_diff_hold_mhz=19.483, gain_db=77.413, pm_diff_deg=77.854, pm_cm_int_deg=77.338 and 4 more
- loop1 tt_high: idd=0.00010405, idd_ua=104.05, h_oap=0.79566, h_oan=0.79566, h_vgp=0.50065, h_vgn=0.50065, h_cmfb=0.7148, h_cms=0.7148, h_gp=1.475, h_gn=1.475, h_xp=0.52717, h_xn=0.52715, i_oap=0.79498, i_oan=0.79498, i_vgp=0.5, i_vgn=0.5, i_cmfb=0.71478, i_cms=0.71478, i_gp=1.4747, i_gn=1.4747, i_xp=0.52729, i_xn=0.52727, op_error_mv=0.363, pm_diff_int_deg=85.463, fc_diff_int_mhz=20.2, pm_diff_hold_deg=80.346, fc_diff_hold_mhz=21.475, gain_db=77.839, pm_diff_deg=80.346, pm_cm_int_deg=78.537 and 4 more
- loop1 sf: idd=9.9176e-05, idd_ua=99.176, h_oap=0.8054, h_oan=0.8054, h_vgp=0.50076, h_vgn=0.50076, h_cmfb=0.68873, h_cms=0.68873, h_gp=1.158, h_gn=1.158, h_xp=0.48717, h_xn=0.48715, i_oap=0.80462, i_oan=0.80462, i_vgp=0.5, i_vgn=0.5, i_cmfb=0.68868, i_cms=0.68868, i_gp=1.1579, i_gn=1.1579, i_xp=0.48705, i_xn=0.48704, op_error_mv=0.273, pm_diff_int_deg=84.346, fc_diff_int_mhz=19.097, pm_diff_hold_deg=79.278, fc_diff_hold_mhz=20.315, gain_db=77.438, pm_diff_deg=79.278, pm_cm_int_deg=77.986 and 4 more
- loop1 fs: idd=0.00010196, idd_ua=101.96, h_oap=0.79134, h_oan=0.79134, h_vgp=0.50005, h_vgn=0.50005, h_cmfb=0.74123, h_cms=0.74123, h_gp=1.4377, h_gn=1.4377, h_xp=0.56222, h_xn=0.5622, i_oap=0.79128, i_oan=0.79128, i_vgp=0.49999, i_vgn=0.49999, i_cmfb=0.74133, i_cms=0.74133, i_gp=1.4374, i_gn=1.4374, i_xp=0.56248, i_xn=0.56247, op_error_mv=0.261, pm_diff_int_deg=83.994, fc_diff_int_mhz=19.227, pm_diff_hold_deg=78.74, fc_diff_hold_mhz=20.481, gain_db=77.489, pm_diff_deg=78.74, pm_cm_int_deg=77.408 and 4 more
- loop2 ff_cold: idd=0.00010178, idd_ua=101.78, h_oap=0.80253, h_oan=0.80253, h_vgp=0.50142, h_vgn=0.50142, h_cmfb=0.73597, h_cms=0.73597, h_gp=1.445, h_gn=1.445, h_xp=0.54011, h_xn=0.54011, i_oap=0.80109, i_oan=0.80109, i_vgp=0.50002, i_vgn=0.50002, i_cmfb=0.73572, i_cms=0.73572, i_gp=1.4446, i_gn=1.4446, i_xp=0.54014, i_xn=0.54014, op_error_mv=0.245, pm_diff_int_deg=101.31, fc_diff_int_mhz=23.529, pm_diff_hold_deg=98.415, fc_diff_hold_mhz=26.802, gain_db=70.269, pm_diff_deg=98.415, pm_cm_int_deg=80.989 and 4 more
- loop2 tt_low: idd=9.4264e-05, idd_ua=94.264, h_oap=0.80886, h_oan=0.80886, h_vgp=0.50042, h_vgn=0.50042, h_cmfb=0.72229, h_cms=0.72229, h_gp=1.1289, h_gn=1.1289, h_xp=0.51423, h_xn=0.51423, i_oap=0.80844, i_oan=0.80844, i_vgp=0.50001, i_vgn=0.50001, i_cmfb=0.72216, i_cms=0.72216, i_gp=1.1287, i_gn=1.1287, i_xp=0.51423, i_xn=0.51423, op_error_mv=0.12, pm_diff_int_deg=98.441, fc_diff_int_mhz=16.757, pm_diff_hold_deg=95.731, fc_diff_hold_mhz=19.36, gain_db=69.903, pm_diff_deg=95.731, pm_cm_int_deg=81.185 and 4 more
- loop2 tt_high: idd=0.00010121, idd_ua=101.21, h_oap=0.80437, h_oan=0.80437, h_vgp=0.50111, h_vgn=0.50111, h_cmfb=0.72286, h_cms=0.72286, h_gp=1.4869, h_gn=1.4869, h_xp=0.51923, h_xn=0.51923, i_oap=0.80326, i_oan=0.80326, i_vgp=0.50001, i_vgn=0.50001, i_cmfb=0.7226, i_cms=0.7226, i_gp=1.4865, i_gn=1.4865, i_xp=0.5193, i_xn=0.5193, op_error_mv=0.27, pm_diff_int_deg=100.74, fc_diff_int_mhz=18.395, pm_diff_hold_deg=98.038, fc_diff_hold_mhz=21.201, gain_db=70.438, pm_diff_deg=98.038, pm_cm_int_deg=81.745 and 4 more
- loop2 sf: idd=9.1905e-05, idd_ua=91.906, h_oap=0.79351, h_oan=0.79351, h_vgp=0.50124, h_vgn=0.50124, h_cmfb=0.6756, h_cms=0.6756, h_gp=1.1716, h_gn=1.1716, h_xp=0.48136, h_xn=0.48136, i_oap=0.79225, i_oan=0.79225, i_vgp=0.50001, i_vgn=0.50001, i_cmfb=0.67531, i_cms=0.67531, i_gp=1.1715, i_gn=1.1715, i_xp=0.48135, i_xn=0.48135, op_error_mv=0.245, pm_diff_int_deg=100.65, fc_diff_int_mhz=16.761, pm_diff_hold_deg=98.158, fc_diff_hold_mhz=19.485, gain_db=70.476, pm_diff_deg=98.158, pm_cm_int_deg=82.613 and 4 more
- loop2 fs: idd=0.00010393, idd_ua=103.93, h_oap=0.81817, h_oan=0.81817, h_vgp=0.50024, h_vgn=0.50024, h_cmfb=0.76821, h_cms=0.76821, h_gp=1.4478, h_gn=1.4478, h_xp=0.5523, h_xn=0.5523, i_oap=0.81794, i_oan=0.81794, i_vgp=0.50001, i_vgn=0.50001, i_cmfb=0.76813, i_cms=0.76813, i_gp=1.4472, i_gn=1.4472, i_xp=0.55248, i_xn=0.55248, op_error_mv=0.142, pm_diff_int_deg=98.602, fc_diff_int_mhz=18.391, pm_diff_hold_deg=95.686, fc_diff_hold_mhz=21.078, gain_db=69.682, pm_diff_deg=95.686, pm_cm_int_deg=79.723 and 4 more
- loop3 ff_cold: idd=7.4064e-05, idd_ua=74.064, h_oap=0.79301, h_oan=0.79301, h_vgp=0.49872, h_vgn=0.49872, h_cmfb=0.72773, h_cms=0.72773, h_gp=1.4129, h_gn=1.4129, h_xp=0.54274, h_xn=0.54274, i_oap=0.79429, i_oan=0.79429, i_vgp=0.49998, i_vgn=0.49998, i_cmfb=0.72781, i_cms=0.72781, i_gp=1.4133, i_gn=1.4133, i_xp=0.54267, i_xn=0.54267, op_error_mv=0.308, pm_diff_int_deg=93.882, fc_diff_int_mhz=23.85, pm_diff_hold_deg=93.002, fc_diff_hold_mhz=27.283, gain_db=70.665, pm_diff_deg=93.002, pm_cm_int_deg=76.2 and 4 more
- loop3 tt_low: idd=6.7463e-05, idd_ua=67.463, h_oap=0.7985, h_oan=0.7985, h_vgp=0.49963, h_vgn=0.49963, h_cmfb=0.7124, h_cms=0.7124, h_gp=1.0949, h_gn=1.0949, h_xp=0.51659, h_xn=0.51659, i_oap=0.79886, i_oan=0.79886, i_vgp=0.49999, i_vgn=0.49999, i_cmfb=0.71246, i_cms=0.71246, i_gp=1.0951, i_gn=1.0951, i_xp=0.51659, i_xn=0.51659, op_error_mv=0.104, pm_diff_int_deg=91.423, fc_diff_int_mhz=16.602, pm_diff_hold_deg=89.303, fc_diff_hold_mhz=19.177, gain_db=70.268, pm_diff_deg=89.303, pm_cm_int_deg=75.878 and 4 more
- loop3 tt_high: idd=7.2436e-05, idd_ua=72.436, h_oap=0.79286, h_oan=0.79286, h_vgp=0.49898, h_vgn=0.49898, h_cmfb=0.71232, h_cms=0.71232, h_gp=1.4518, h_gn=1.4518, h_xp=0.52156, h_xn=0.52156, i_oap=0.79387, i_oan=0.79387, i_vgp=0.49997, i_vgn=0.49997, i_cmfb=0.71245, i_cms=0.71245, i_gp=1.4523, i_gn=1.4523, i_xp=0.52158, i_xn=0.52158, op_error_mv=0.302, pm_diff_int_deg=93.465, fc_diff_int_mhz=18.305, pm_diff_hold_deg=91.664, fc_diff_hold_mhz=21.026, gain_db=70.755, pm_diff_deg=91.664, pm_cm_int_deg=76.95 and 4 more
- loop3 sf: idd=6.659e-05, idd_ua=66.59, h_oap=0.79159, h_oan=0.79159, h_vgp=0.49881, h_vgn=0.49881, h_cmfb=0.67463, h_cms=0.67463, h_gp=1.1386, h_gn=1.1386, h_xp=0.48335, h_xn=0.48335, i_oap=0.79277, i_oan=0.79277, i_vgp=0.49997, i_vgn=0.49997, i_cmfb=0.67483, i_cms=0.67483, i_gp=1.1389, i_gn=1.1389, i_xp=0.48362, i_xn=0.48362, op_error_mv=0.209, pm_diff_int_deg=93.399, fc_diff_int_mhz=16.667, pm_diff_hold_deg=91.307, fc_diff_hold_mhz=19.266, gain_db=70.786, pm_diff_deg=91.307, pm_cm_int_deg=78.019 and 4 more
- loop3 fs: idd=7.3565e-05, idd_ua=73.565, h_oap=0.79899, h_oan=0.79899, h_vgp=0.49978, h_vgn=0.49978, h_cmfb=0.74956, h_cms=0.74956, h_gp=1.4107, h_gn=1.4107, h_xp=0.55521, h_xn=0.55521, i_oap=0.79921, i_oan=0.79921, i_vgp=0.49999, i_vgn=0.49999, i_cmfb=0.74958, i_cms=0.74958, i_gp=1.4112, i_gn=1.4112, i_xp=0.55498, i_xn=0.55498, op_error_mv=0.176, pm_diff_int_deg=91.587, fc_diff_int_mhz=18.236, pm_diff_hold_deg=89.71, fc_diff_hold_mhz=20.948, gain_db=70.045, pm_diff_deg=89.71, pm_cm_int_deg=74.467 and 4 more
- tone ff_cold: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/spec/tone/ff_cold/run.log
- tone tt_low: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/spec/tone/tt_low/run.log
- tone tt_high: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/spec/tone/tt_high/run.log
- tone sf: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/spec/tone/sf/run.log
- tone fs: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/spec/tone/fs/run.log


# Modulator through the OpenROAD flow

The modulator is taken from RTL to a routed block by the kit's OpenROAD flow scripts on the sky130hd
platform. Yosys reads the two SystemVerilog files with its built-in slang front end, and the flow
places, builds the clock tree, routes and extracts the block. The bench then times the routed
netlist with OpenSTA and prints the three figures of the flow rows.

## Running the flow

The configuration lives in `flow/`:

| File | Contents |
|---|---|
| flow/config.mk | design, sources, floorplan, Liberty corners and hold margin for the flow |
| flow/modulator.sdc | clock, port drive, load and delays, derates |
| flow/timing.tcl | OpenSTA session of the bench at one Liberty corner |

To run it, use the bench or the script itself:

```
signoff sim signoff/alcyra.toml flow
python3 scripts/flow_bench.py
```

The script runs the flow's own Makefile from the run folder, which is `$SIGNOFF_DIR` under signoff
and `build/flow` otherwise. WORK_HOME points at that folder, so every log, report and result of the
flow stays in it, and the flow's log is `flow.log`. The outputs of an earlier run are removed
first. The flow runs with NUM_CORES = 2, and the placement and routing are the same from run to
run (the databases of two runs had equal checksums at every stage).

The flow repairs timing at two Liberty corners, slow (ss_100C_1v60) and fast (ff_n40C_1v95), with
a hold margin of 0.1 ns. Synthesis maps to the typical library.

## Constraints

| Item | Value |
|---|---|
| clk period | 195.3125 ns (5.12 MHz) |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| Input delay (pcm, rst_n) | 39.06 ns max, 0.1 ns min |
| Output delay (bit, overload) | 39.06 ns max, 0 ns min |
| Input driver | sky130_fd_sc_hd__buf_4, also on clk |
| Output load | 10 fF |
| Timing derate | 0.95 early, 1.05 late, on cells and nets |

The maximum delays give a fifth of the period to the logic on each side of the block. The minimum
input delay is shorter than the clock tree's latency, so the flow adds hold buffers on rst_n and on
some pcm inputs.

## Measurement

The bench reads the routing violations from the detailed router's log. It is the count of the
router's last pass, and the router must have reported that it completed. OpenSTA then times the
final netlist with the flow's extracted parasitics in one session for each corner. The session
reads the project's SDC, propagates the clock and sets the 5% derates, and reports the worst setup
and hold slack over every path group, recovery and removal included. Each figure is the worst of
the two corners.

The flow extracts one set of parasitics at nominal RC, and both corners use it. A missing report,
a count or slack that cannot be read, or an unconstrained design (OpenSTA gives INF) fails the
bench.

## Results

These figures come from `signoff sim signoff/alcyra.toml flow` at commit 3d77b98 on branch
modulator-flow. It took 5 min 36 s of wall time (331 s of it in the flow) on a shared machine, and
two earlier runs of the same configuration took 5 min 10 s (signoff) and 4 min 39 s (the script
alone).

| Row | Figure | Limit | Value | Corner |
|---|---|---|---|---|
| flow_drc | flow.route_violations | at most 0 | 0 | tt (run once) |
| flow_setup | flow.setup_slack_ns | at least 0 ns | 126.495 ns | slow |
| flow_hold | flow.hold_slack_ns | at least 0 ns | 0.2223 ns | fast |

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 126.4953 ns | 0.7579 ns |
| fast | 147.2590 ns | 0.2223 ns |

The worst setup path runs from pcm through the feedforward sum to x5 and ends 69 ns after the clock
edge at the slow corner. The worst hold path is a pcm input into x1.

The routed block has these cells, fill excluded:

| Class | Cells | Area |
|---|---|---|
| Flip-flops | 151 | 3781 um² |
| Combinational, multi-input | 1965 | 23235 um² |
| Inverters | 828 | 3108 um² |
| Timing repair buffers | 139 | 896 um² |
| Clock buffers and inverters | 31 | 599 um² |
| Tap cells | 969 | 1212 um² |
| Total | 4083 | 32832 um² |

The die is 278.9 um square, and the core of 74697 um² is 44% filled. Synthesis alone gives 2984
cells and 30238 um². ABC's area script gave 3263 cells and 30606 um², so the flow keeps its
default speed script.

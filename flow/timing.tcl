# Routed modulator timing at one Liberty corner

# Load the routed netlist and its parasitics
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(FLOW_NETLIST)
link_design alcyra_modulator
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Derate cells and nets by 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# quadclk_ctl constraints (ps, fF)
current_design quadclk_ctl

# The stock flow gives synthesis the first clk_period it finds here.
set clk_period 1250
set ctl_period [expr {8 * $clk_period}]

# clocks
create_clock -name clk_div8 -period $clk_period [get_ports clk_div8]
set_clock_transition 40 [get_clocks clk_div8]

# The divided clock is defined on flow/pre_cts.tcl's root buffer once it is in,
# and on the synthesised netlist on the divider's inverter that drives the port.
set ctl_root [get_pins -quiet -of_objects [get_cells -quiet ctl_clk_root*] -filter "direction == output"]
if {[llength $ctl_root] == 0} {
  set ctl_root [get_pins -of_objects [get_nets ctl_clk] -filter "direction == output"]
}
create_generated_clock -name ctl_clk -source [get_ports clk_div8] -divide_by 8 $ctl_root

# both clocks leave the block for the comparators and the host
create_generated_clock -name ctl_clk_out -source [get_ports clk_div8] -divide_by 8 [get_ports ctl_clk]
create_generated_clock -name cmp_clk_out -source [get_ports clk_div8] -divide_by 8 -invert [get_ports cmp_clk]

# Port budgets count from ctl_clk as it leaves the tree for its port, the input of
# the port's buffer. Before the tree the clock is ideal and the plain clock serves.
set port_reference {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
  set port_driver [get_pins -of_objects [get_nets ctl_clk] -filter "direction == output"]
  set port_reference [list -reference_pin \
    [get_pins -of_objects [get_cells -of_objects $port_driver] -filter "direction == input"]]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {clk_div8 rst_n reg_*}]
set_driving_cell -lib_cell INVx1_ASAP7_75t_R -pin Y [get_ports {dcc_dec qec_dec}]
set_load 4 [all_outputs]
set_load 15 [get_ports {dcc_rise_b* dcc_fall_b* qec_i_b* qec_q_b*}]

# Register port and status. The host launches on rising ctl_clk and takes 4 ns
# of the period, and captures on the next rising edge with no hold time.
set reg_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set host_outputs [get_ports {reg_rdata* locked lol cal_fail}]
set_input_delay  -clock ctl_clk {*}$port_reference -max 4000 $reg_inputs
set_input_delay  -clock ctl_clk {*}$port_reference -min 0    $reg_inputs
set_output_delay -clock ctl_clk {*}$port_reference -max 4000 $host_outputs
set_output_delay -clock ctl_clk {*}$port_reference -min 0    $host_outputs

# Decisions, latched by the comparators within 1 ns of falling ctl_clk (rising
# cmp_clk) and read on rising ctl_clk half a period later
set decisions [get_ports {dcc_dec qec_dec}]
set_input_delay -clock ctl_clk {*}$port_reference -clock_fall -max 1000 $decisions
set_input_delay -clock ctl_clk {*}$port_reference -clock_fall -min 50   $decisions

# Codes, trims, auto-zero and chop must settle within 2.5 ns of rising ctl_clk,
# half the time left before the comparators fire. Nothing samples them on the
# rising edge itself: the comparators last fired half a period before it and
# have long decided, so they may change as early as 4 ns ahead of it.
set analog_outputs [get_ports {dcc_code* qec_code* dcc_trim* qec_trim* dcc_az qec_az chop \
  dcc_rise_b* dcc_fall_b* qec_i_b* qec_q_b* load}]
set_output_delay -clock ctl_clk {*}$port_reference -max [expr {$ctl_period - 2500}] $analog_outputs
set_output_delay -clock ctl_clk {*}$port_reference -min 4000 $analog_outputs

# Reset asserts asynchronously and is released through the synchronisers, so
# it is bound in delay only and has no hold check.
set_input_delay -clock clk_div8 0 [get_ports rst_n]
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The divider is held at 3 while its reset is low, so ctl_clk first rises one
# clk_div8 period after the release and never on the edge that releases it.
# The release into the ctl_clk synchroniser keeps its recovery check only.
set_false_path -hold -from [get_pins u_div8.div_rst_n*/CLK] \
  -to [get_pins {u_div8.ctl_meta*/RESETN u_div8.ctl_rst_n*/RESETN}]

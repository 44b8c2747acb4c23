# Root buffer for ctl_clk ahead of the tree
# The tree builder cannot start at the divider's inverter: repair_clock_inverters
# clones that inverter away and clock_tree_synthesis then crashes. A buffer
# after it takes every load, the registers' clock pins and the ctl_clk port's
# buffer, so the port leaves the tree beside the registers.
set divider_out [get_property [get_clocks ctl_clk] sources]
set divider_net [get_nets -of_objects $divider_out]
set loads [get_pins -of_objects $divider_net -filter "direction == input"]
insert_buffer -buffer_cell BUFx4_ASAP7_75t_R -net $divider_net -load_pins $loads -buffer_name ctl_clk_root
set_dont_touch [get_cells ctl_clk_root*]
source $::env(QUADCLK_SDC)

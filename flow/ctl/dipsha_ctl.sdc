# DIPSHA control logic constraints

current_design dipsha_ctl

# 60 MHz master clock, propagated once the tree is built
create_clock -name ck -period 16.667 [get_ports ck]
set_clock_uncertainty -setup 0.2 [get_clocks ck]
set_clock_uncertainty -hold 0.05 [get_clocks ck]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks ck]
}

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads: a pad buffer on each input, the clock generator's input and wire on each output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# rst_n, trim_x and trim_y change while ck is high, at least 2 ns before a ck fall, so they
# arrive between 0 and 6.3 ns after a ck rise
set_input_delay -clock ck -max 6.3 [get_ports {rst_n trim_x trim_y}]
set_input_delay -clock ck -min 0.0 [get_ports {rst_n trim_x trim_y}]

# The synchroniser's first flop takes a release of rst_n at any instant, so its removal check is
# not timed. Its recovery check keeps the bound above.
set_false_path -hold -from [get_ports rst_n]

# The clock generator reads every output at a ck fall (the divider's release and the trim bits'
# sampling edge), and needs it 2 ns ahead of that fall.
set_output_delay -clock ck -clock_fall -max 2.0 [all_outputs]
set_output_delay -clock ck -clock_fall -min 0.0 [all_outputs]

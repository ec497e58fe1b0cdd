current_design aurtide_cal

# CLOCK
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# COMPARATOR CLOCK GATE
# cmp_clk is clk through an AND gate whose enable, gate_en, is launched on the
# falling edge. The gate is found from gate_en's load, since synthesis names it.
set gate_enable [get_pins -of_objects [get_nets gate_en] -filter "direction == input"]
if {[llength $gate_enable] != 1} {
  error "gate_en must drive exactly the comparator clock gate, it drives [llength $gate_enable] pins"
}
set gate [get_cells -of_objects $gate_enable]
set gate_clock [get_pins -of_objects $gate -filter "direction == input && name != [get_property $gate_enable name]"]
set gate_output [get_pins -of_objects $gate -filter "direction == output"]

# A combinational generated clock on the gate's output keeps gate_en's register
# out of the clock's latency. It is the master of the clock at the port.
create_generated_clock -name cmp_clk_gate -combinational -source [get_ports clk] $gate_output
create_generated_clock -name cmp_clk -combinational -source $gate_output -master_clock cmp_clk_gate [get_ports cmp_clk]

# The timer infers a gating check only where the gated clock reaches a
# register inside the block, and cmp_clk leaves by a port. The gate's setup
# and hold are therefore data checks against its clock pin.
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0.0
set_data_check -fall_from $gate_clock -to $gate_enable -hold 0.0

# Data checks are zero-cycle by default. This pair puts the setup check on the
# rising edge after the enable's launch and the hold check on the falling edge
# that launched it.
set_multicycle_path -setup 1 -through $gate_enable
set_multicycle_path -hold -1 -through $gate_enable

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every digital pin of the front end meets a kit buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR DECISION
# q is launched by the comparator on the rising cmp_clk and sampled on the
# falling clk half a period later. The window covers the slowest decision
# with its output buffer.
set_input_delay -max 6.0 -clock cmp_clk [get_ports q]
set_input_delay -min 1.0 -clock cmp_clk [get_ports q]

# ASYNCHRONOUS RESET AND ENABLE
# rst_n and en only clear the reset synchroniser, whose release is retimed by
# its two flip-flops. They keep a bound on their delay, and no hold check.
set_input_delay 0.0 -clock clk [get_ports {rst_n en}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {rst_n en}]
set_false_path -hold -from [get_ports {rst_n en}]

# TRIM CODE AND STATUS
# The code must reach the DAC switches in the first half of the trial cycle.
set_output_delay -max 10.0 -clock clk [get_ports {trim[*] half done}]
set_output_delay -min 0.0 -clock clk [get_ports {trim[*] half done}]

# Modulator logic constraints

current_design modulator_logic

# Define the 10 MHz clock
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and wires by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Time the comparator bits from the falling edge of clk
# The file is found through DESIGN_DIR, because the flow reads a copy of this one from its results.
source [file join $::env(DESIGN_DIR) io_delays.sdc]

# Give the other ports a fifth of the period
set control_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[lsearch -exact {y1 y2} [get_full_name $port]] < 0} {
    lappend control_inputs $port
  }
}
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $control_inputs
set_input_delay -clock clk -min 0 $control_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

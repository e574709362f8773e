# emeref_ctrl constraints
current_design emeref_ctrl

# Conversion clock
# The falling edge comes 22.5 to 27.5 ns after the rising edge (45 to 55 % duty). The waveform
# takes the early fall, and 5 ns of uncertainty takes the late one for setup from fall to rise
# and for hold from rise to fall, so every half-cycle path is checked at its worse duty.
set clk_period 50.0
create_clock -name clk -period $clk_period -waveform {0 22.5} [get_ports clk]
set_clock_uncertainty -setup 5.0 -fall_from [get_clocks clk] -rise_to [get_clocks clk]
set_clock_uncertainty -hold 5.0 -rise_from [get_clocks clk] -fall_to [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Comparator outputs, valid 20 ns after their edge
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports {d[0]}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {d[0]}]
set lsb_names {}
for {set bit 1} {$bit < 32} {incr bit} {
  lappend lsb_names "d\[$bit\]"
}
set lsb_ports [get_ports $lsb_names]
set_input_delay -clock clk -max 20.0 $lsb_ports
set_input_delay -clock clk -min 0.0 $lsb_ports

# Tester and system pins, reset included
set control_ports [get_ports {test_mode msb_force_pin shift_en rst_n}]
set_input_delay -clock clk -max 10.0 $control_ports
set_input_delay -clock clk -min 2.0 $control_ports

# Code and scan, taken by the system at the next rising edge
set_output_delay -clock clk -max 10.0 [get_ports {code[*] scan_out}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] scan_out}]

# Test mode lines to the steering
# They must reach the steering within 3 ns of the falling edge, ahead of the earliest MSB strobe,
# so that a forced select line settles no later than a decided one.
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - 3.0}] [get_ports {test_en msb_force}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {test_en msb_force}]

# Sign-off derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

current_design cal_controller

# CLOCK
set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Each load is its gate width at 1.65 fF/um (the kit's inv_1 has 3.06 fF on 1.86 um at the fast corner)
# plus an estimated 5 fF of wire. The phases drive about 14 um of gate in the switch driver, each code
# bit one inverter of 1 um and 2.21 um, and busy the enables of the bias and the comparator (about 67 um).
# cal_done leaves the IP for readback and is given the load of a code bit.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n cmp}]
set_load 0.028 [get_ports {rst_cyc dec_cyc}]
set_load 0.010 [get_ports {code[*]}]
set_load 0.115 [get_ports busy]
set_load 0.010 [get_ports cal_done]

# INPUTS
# The comparator's latch resolves 5 to 6 ns after the rising edge that raises the strobe.
set_input_delay -clock clk -max 6.0 [get_ports cmp]
set_input_delay -clock clk -min 5.0 [get_ports cmp]

# rst_n is released at any phase of the clock. On the first edge after the release only wait_count[0]
# can change, so a recovery miss costs one cycle of bias settling and never splits the state.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The switch driver's window flip-flop takes rst_cyc on the falling edge, so every output must settle
# within half a period. The phases must also settle before the driver's clock delayed by about 0.6 ns, a
# bound that the SDC cannot set per corner, so the flow bench reports the routed clock-to-output time at
# the fast corner instead (clk_to_out_ns).
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {code[*] rst_cyc dec_cyc busy cal_done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] rst_cyc dec_cyc busy cal_done}]

# ---------------------------------------------------------------------------
# constraint.sdc    timing of the abecam self-test sequencer
# ---------------------------------------------------------------------------

current_design abecam_bist

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period 5.0 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# The macro's CLK is taken from this block's clk port, so both see the same
# edge and the macro's budgets count from the port.
set macro_inputs   [get_ports {key[*] din[*] we addr[*]}]
set tester_inputs  [get_ports {test_en rst_n}]
set tester_outputs [get_ports {pass fail fail_idx[*] cb_done}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {match[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $tester_inputs
set_load 0.010 $macro_inputs
set_load 0.020 $tester_outputs

# MATCH is held to the data sheet's bound (valid 2.2 ns after CLK rises)
# rather than the 1.99 ns measured on the extracted word at ss, so that any macro
# that meets its data sheet is captured. It may change 0.1 ns after CLK
# rises at the earliest, as the sense latch opens with the clock.
set_input_delay -max 2.2 -clock clk [get_ports {match[*]}]
set_input_delay -min 0.1 -clock clk [get_ports {match[*]}]

# The tester launches test_en and rst_n 1.25 ns after CLK falls, within
# 0.25 ns.
set_input_delay -max 1.5 -clock clk -clock_fall $tester_inputs
set_input_delay -min 1.0 -clock clk -clock_fall $tester_inputs

# Macro inputs need 1.0 ns of setup before CLK rises and no hold after CLK
# falls, so the two bounds are set against different edges.
set_output_delay -max 1.0 -clock clk $macro_inputs
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay $macro_inputs

# The tester strobes its outputs half a cycle after CLK falls.
set_output_delay -max 2.5 -clock clk -clock_fall $tester_outputs
set_output_delay -min 0.0 -clock clk -clock_fall $tester_outputs

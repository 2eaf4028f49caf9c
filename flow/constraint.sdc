# Port budgets count from the registers' mean clock arrival once the tree is built (::clock_tree_built).
source /opt/signoff/sdc.tcl

current_design sar_cal

set period 100.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp RST_N}]
set_load 0.02 [all_outputs]

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival CLK]

# The comparator decides after its strobe, which follows the falling edge of CLK through the 1.2 V to
# VDDA level shifter (20 ns at its worst), the non-overlap gap and the strobe delay (about 3 ns each),
# so cmp is settled by 80 ns. Its earliest change is the reset of the output latch when ph_en falls,
# a level shifter's delay after the rising edge, taken as 2 ns.
set_input_delay {*}$outside -max 80.0 [get_ports cmp]
set_input_delay {*}$outside -min 2.0 [get_ports cmp]

# Every output drives a level shifter of at most 20 ns, and the shifted levels must settle before CLK
# falls and phase 2 starts, so the ports settle within 30 ns of the rising edge. The shifters have no
# hold requirement.
set_output_delay {*}$outside -max 70.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RST_N asserts at any time and is released by the controller that drives CLK, within 60 ns of a rising
# edge (the benches release it 55 ns after one), so its release is timed as recovery and removal at the
# registers' reset pins.
set_input_delay {*}$outside -max 60.0 [get_ports RST_N]
set_input_delay {*}$outside -min 5.0 [get_ports RST_N]

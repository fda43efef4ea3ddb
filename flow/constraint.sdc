# Calibration controller at 500 MHz
current_design cal_ctrl

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

# banked code
# clk pin to a banked output is 0.46 ns at most (late_decision, ss_hot), and the wire to this block is
# budgeted at the rest.
set_input_delay -max 0.8 -clock clk [get_ports {t[*]}]
# The fast corner's t comes 0.1 to 0.2 ns after the clk pin, ahead of this block's own 0.24 ns tree.
set_input_delay -min 0 -clock clk [get_ports {t[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {t[*]}]

# reset
# rst_n comes from outside the converter with no relation to clk. The synchroniser's first register
# takes it, and we still budget a late 1.2 ns arrival so that its recovery check is meaningful.
set_input_delay -max 1.2 -clock clk [get_ports rst_n]
set_input_delay -min 0.2 -clock clk [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]

# trims, cal and done
# The slices take trims and cal through their own buffers, about 10 fF of gate and wire each.
set_output_delay 0.4 -clock clk [get_ports {trim[*] cal done}]
set_load 0.01 [get_ports {trim[*] cal done}]

# cal leaves on the falling edge after the codes freeze, and codes count from five rising edges
# later. We let it reach the slices by the second rising edge, because the clock tree alone takes
# about half of the half cycle at the slow corner.
set_multicycle_path 2 -setup -to [get_ports cal]
set_multicycle_path 1 -hold -to [get_ports cal]

# 5 % on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

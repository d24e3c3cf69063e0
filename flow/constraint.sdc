current_design baira_sar

set clk_period 83.333

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# top_fall is clocked on the fall and gets half a cycle from the sequencer,
# which the timer checks as it stands, with no exception

# boundary cells of baira_digital
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# dec comes from the latch, which evaluates on the falling edge and whose sr
# latch then holds it until the next evaluation, so it is timed from the fall
set_input_delay -clock clk -clock_fall -max 20 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0 [get_ports dec]

# range_mode is static and taken only on the rising edge that starts a
# conversion, so it gets the same tenth of a cycle after that edge as the outputs
set_input_delay -clock clk -max [expr {0.1 * $clk_period}] [get_ports {range_mode[*]}]
set_input_delay -clock clk -min 0 [get_ports {range_mode[*]}]

# controls and the word settle within a tenth of a cycle of their edge
set settle [expr {0.1 * $clk_period}]
set_output_delay -clock clk -max [expr {$clk_period - $settle}] [get_ports {smp hi[*] coarse len data[*] range_flag valid}]
set_output_delay -clock clk -min 0 [get_ports {smp hi[*] coarse len data[*] range_flag valid}]

# top is launched from both edges (top_rise on the rise, top_fall on the fall),
# so it is judged half a cycle later at the opposite edge
set_output_delay -clock clk -max [expr {$clk_period / 2 - $settle}] [get_ports top]
set_output_delay -clock clk -clock_fall -add_delay -max [expr {$clk_period / 2 - $settle}] [get_ports top]
set_output_delay -clock clk -min 0 [get_ports top]
set_output_delay -clock clk -clock_fall -add_delay -min 0 [get_ports top]

# the controls feed the switch drivers, which store nothing, so they carry no
# hold requirement. The word, RANGE and VALID keep their hold check.
set_false_path -hold -to [get_ports {smp top hi[*] coarse len}]

# pd is asynchronous to clk. It clears every register at once, and its release
# reaches the sequencer only through the two-flop synchroniser, while every
# other register holds its cleared value until the synchroniser's second stage
# is set, so pd keeps only an upper bound and no hold check
set_input_delay -clock clk 0 [get_ports pd]
set_output_delay -clock clk 0 [get_ports pda]
set_max_delay 10 -from [get_ports pd] -to [concat [all_registers] [get_ports pda]]
set_false_path -hold -from [get_ports pd]

# pd forces the clocked outputs to their power-down levels without a clock, and
# its fall changes none of them because the registers are still cleared, so
# these paths bear no timing
set_false_path -from [get_ports pd] -to [get_ports {smp top hi[*] coarse len data[*] range_flag valid}]

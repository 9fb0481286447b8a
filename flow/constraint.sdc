current_design drusk_seq

set clk_period 50.0

# CLOCKS
create_clock -name clk -period $clk_period [get_ports clk]

# The gate's output carries a clock of its own, from which the tree is built
# and the port budgets count.
create_generated_clock -name gclk -combinational -source [get_ports clk] \
  [get_pins {u_clock_gate.u_and/X}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]    ;# 20 fF of route and a buffer's input, rounded up

# PORT BUDGETS
# Counted from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival gclk]

# The StrongARM decides within 5 ns of its strobe for 1 mV at ss, and CMP is
# sampled two cycles after the strobe. Half a cycle is budgeted. No decision
# can reach the pin sooner than 0.5 ns after an edge.
set_input_delay {*}$outside -max [expr {$clk_period / 2}] [get_ports cmp]
set_input_delay {*}$outside -min 0.5 [get_ports cmp]

# Every phase must reach its buffer within a tenth of the cycle.
set_output_delay {*}$outside -max [expr {$clk_period - 5.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# POWER-DOWN
# pd is asynchronous. Its release may meet a clock edge at the synchroniser's
# first stage, and the second stage resolves it, so that path is false.
set_false_path -from [get_ports pd] -to [get_pins {wake_meta*/RESET_B}]

# The other registers load their reset values while wake is low. pd keeps a
# bound of one period to them and to the clock gate, and no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

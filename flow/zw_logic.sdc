# zw_logic: 1 MHz clock on VDDL
current_design zw_logic

set period 1000.0
set half [expr {$period / 2.0}]

create_clock -name clk -period $period [get_ports clk]
# bench clock jitter
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5 % derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bench pins and the latch's output stage
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n mode win[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports comp]

# level-shifter inputs with wire; the rest leave the IP
set_load 0.020 [get_ports {trim[*] cal half cmp_clk avg hold d chop}]
set_load 0.050 [get_ports {done saturated average[*] valid over}]

# comp follows the falling edge through cmp_clk and the latch: 300 ns for the
# decision, sampled at the next rising edge by the search or by d
set_input_delay -clock clk -clock_fall -max 300.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports comp]

# rst_n is asynchronous into the two-flop synchroniser: the input delay only
# gives the bound a startpoint, and a clear pin needs no hold check
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 20.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# MODE is asynchronous into its own two-flop synchroniser, and WIN stands still
# while averaging and is sampled at a window's start: the same bound as rst_n
set_input_delay -clock clk 0.0 [get_ports {mode win[*]}]
set_max_delay -ignore_clock_latency 20.0 -from [get_ports {mode win[*]}]
set_false_path -hold -from [get_ports {mode win[*]}]

# registered outputs stand 50 ns after the rising edge, so that the level
# shifters, the DAC and the reference settle before the comparator fires at
# the falling edge
set_output_delay -clock clk -max [expr {$period - 50.0}] \
  [get_ports {trim[*] cal half done saturated avg hold d chop average[*] valid over}]
set_output_delay -clock clk -min 0.0 \
  [get_ports {trim[*] cal half done saturated avg hold d chop average[*] valid over}]

# cmp_clk = comparing & ~clk, the comparator's clock: its enable settles
# 20 ns before the falling edge opens the gate
set_output_delay -clock clk -clock_fall -max [expr {$half - 20.0}] [get_ports cmp_clk]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_clk]

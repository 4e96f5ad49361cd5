# asap7 Liberty units: ps and fF

current_design indaq_ctrl

set ref_period 2500
# clk and clkq reach about 3 GHz in the top bands while the band search counts them
set ring_period 330
set io_pct 0.2

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name clk -period $ring_period [get_ports clk]
# clkq follows clk by a quarter period
create_clock -name clkq -period $ring_period -waveform [list [expr $ring_period / 4.0] [expr $ring_period * 3 / 4.0]] [get_ports clkq]

# reference and ring jitter
set_clock_uncertainty -setup 50 [get_clocks ref_clk]
set_clock_uncertainty -hold 10 [get_clocks ref_clk]
set_clock_uncertainty -setup 15 [get_clocks {clk clkq}]
set_clock_uncertainty -hold 10 [get_clocks {clk clkq}]

# The ring runs free of the reference until lock, so ref_clk is asynchronous to clk and clkq.
# Every crossing is synchronised in the RTL: two-flop synchronisers (sync2, the count window in
# ring_count, the reference toggle, watchdog acknowledge and reset in clk_watch), the Gray count
# of clk_watch into lock_detect, the counters' clear, released while the window is low, and the
# count sum, read six reference cycles after the window closes, when the counters are still.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks {clk clkq}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every data port is on ref_clk. lock, pre and pfd_en also pass the clk-domain watchdog, which
# the clock groups leave untimed to these ports: it acts when ref_clk has stopped.
set data_in [list rst_n mon_out vc_low vc_high psel penable pwrite paddr* pwdata*]
set_input_delay [expr $ref_period * $io_pct] -clock ref_clk [get_ports $data_in]
set_output_delay [expr $ref_period * $io_pct] -clock ref_clk [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports $data_in]
set_load 2 [all_outputs]

# model: monitor reading zero in Verilator

quad_monitor_rnm read out = 0 for clk with its complement at code 63, and for clk alone at code 28, in Verilator 5, and 1 in Icarus 13 (tests/cases/rnm_blocks_tb.sv, +check=monitor, the typical stand-in parameters).
Cause: the filter state was written by two processes, one on the clocks and one on strobe and en; Verilator ran them with a different view of that state than Icarus.
Fix: one process on en, the clocks, sel and strobe holds the whole filter and comparator. Both simulators now print the same figures for every block check, and tests/test_rnm_blocks.py compares them.

Real-number model
=================

indaq_model is the whole IP as one SystemVerilog module for an SoC testbench: indaq_ctrl drives real-number models of the analog cells, whose figures come from a parameter file. It runs in Icarus 13 (``iverilog -g2012``) and Verilator 5 (``--binary --timing``); both print the same figures for every block check in tests/test_rnm_blocks.py. Every file has ``timescale 1ps/1fs``.

Ports of indaq_model
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - vdd
     - in, real
     - supply in V; sets the precharge taps and the rails; below 90% of the parameter file's vdd the ring and pump are off
   * - ref_clk
     - in
     - reference, 300 to 400 MHz (the cell's ref; ``ref`` is a SystemVerilog keyword)
   * - rst_n, psel, penable, pwrite, paddr[3:0], pwdata[7:0], prdata[7:0], pready
     - in, out
     - reset and APB-lite port of indaq_ctrl
   * - clk, clkq, lock, cal_fail
     - out
     - quadrature clocks, lock and calibration failure

The parameter PARAMS names the parameter file (default model/indaq_params_tt.txt, relative to the simulator's working folder); ``+params=FILE`` overrides it. Compile with ``-Imodel`` and the files model/indaq_model.sv, model/\*_rnm.sv and rtl/\*.sv.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Behaviour
   * - ring_vco_rnm
     - f = fscale × table(band, 0.5 vdd + gscale (vctrl − 0.5 vdd)), linear on the vctrl grid, end values held outside it (the current floor below). Phase is integrated between the filter's updates with vctrl following its published slope, so the frequency is linear in time and an edge is the root of a quadratic. en low holds ro high.
   * - quad_div_rnm
     - two flops on the rising ring edge, D1 = QB2, D2 = Q1; clk and clkq quad_delay after that edge, one ring period apart
   * - fb_div_rnm
     - the same counter on clk; fb = clk / 4, fb_delay after the clk edge
   * - pfd_rnm
     - ref sets up, fb sets dn; both clear pfd_reset after the second is set; edges during the clear are lost; en low holds both clear
   * - charge_pump_rnm
     - up and down currents from the table at vctrl, linear in code between measured codes; beyond the grid a source falls linearly to zero at its rail
   * - loop_filter_rnm
     - R, C1 and C2 integrated exactly for a constant pump current between updates; an update when vctrl has moved 1 mV, at most 250 ps apart while anything moves. pre shorts R and puts both capacitors on 0.3, 0.5 or 0.7 × vdd through 500 Ω
   * - quad_monitor_rnm
     - the cell's select table into one XOR, two RC sections of 1.6 and 3.6 ns, and out = (filtered XOR mean > (96 + code)/256) on the rising strobe; out is high while en is low

Each block stops the run with ``$fatal`` when vctrl leaves the rails by more than 1 mV, when up and dn stay high past the reset pulse, or when band, icp, pre_sel, mon_sel or mon_code is unknown while in use. The reader stops it on a missing file, an unknown, missing or repeated key, a wrong count, a value that is not a number, a band missing from the table, a pump table without codes 0 and 31 or without both directions, and a grid that does not rise.

model/indaq_params_tt.txt is a typical stand-in written by hand from the datasheet and the ring drift note, until the model bench generates the file at each corner. Its ring spans 2.9 to 11 GHz at mid control in equal steps of 4.4% with Kvco/f of 0.65 per volt, its pump gives (16 + code) µA, and its quad_delay of 40 ps and fb_delay of 30 ps are estimates.

Logic bench
-----------

tb/logic.sh compiles tb/logic_tb.sv with the model and the logic once and runs each case as its own simulation on the typical stand-in (``LOGIC_SIM=verilator`` builds it with Verilator). Waits and time-outs count reference cycles, or nominal reference periods while the reference is stopped. It prints ``failures`` and ``cases``, and fails when a simulation ends without a verdict.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Case
     - Checks
   * - lock_mid
     - calibration at 400 MHz locks within 3000 reference cycles without cal_fail, holds lock over 256 cycles with 256 clk periods in 64 cycles, and keeps the band nearest the target at mid control
   * - lock_low, lock_high
     - the same with the ring table scaled so that band 0, or band 31, is on target at mid control; that band is kept
   * - cal_fail
     - a table whose highest band is 20% short, then a ring with 0.3 of its gain: cal_fail is set, lock stays low over 1000 cycles and the loop stays open
   * - relock
     - the reference steps 0.6 of a cycle late: lock drops within 16 cycles and returns within 3000 without a new calibration
   * - beyond_reach
     - the reference steps 10% beyond the kept band's frequency at the upper rail: lock drops within 200 cycles and stays low over 1000, vctrl pinned within 0.1 V of the rail
   * - ref_stop
     - the reference stops: within 16 periods lock is low, the loop open and precharge on; clk runs; vctrl within 1 mV of mid control after 28 periods; relock when the reference returns
   * - monitor
     - the self-test passes with the model's comparator and fails with it stuck high and stuck low
   * - registers
     - every register's reset value and pready, FREF written and clamped to 20, BAND read-only, FREF back to 20 after reset
   * - bandwidth
     - calibration at 300 MHz (fref_code 0) and 400 MHz (fref_code 20): 15 kΩ × 1 µA × vdd/0.7 V × (16 + icp) × Kvco, Kvco the model ring's gain at the lock point, within ±19% of 2π × 16 × 16.9 MHz

Model comparison
----------------

model/agreement.py gives model_error_pct(settle.json): it writes a parameter file from the settling run's record (the preset band's ring points, the pump currents at its icp, filter, pfd_reset and fb_delay), closes model/agreement_top.sv in Icarus with band, icp and pfd_en fixed and vctrl and C1 preset to vctrl0, places the first reference edge so that fb starts with the run's first error, runs the same reference cycles, and returns the largest difference of the two phase errors as a share of the first error, in percent. It works in a folder given by the caller or in a temporary folder under the json's folder, and keeps nothing between runs. ``python3 model/agreement.py settle.json`` prints the figure.

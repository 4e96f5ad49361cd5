Calibration logic and registers
===============================

indaq_ctrl runs on ref_clk, with its frequency counters on the rising and falling edges of clk and clkq and its lock counter and watchdog on the falling edge of clk. It is reset by rst_n, asynchronously, and then waits with the ring off until software sets CTRL.start, so fref_code can be written first. A new start restarts calibration from any state.

Sequence
--------

Cycle counts are reference cycles, measured on the ideal-clock bench (``make rtl``, Icarus, ideal ring and loop). Every count of ring periods takes one cycle to start, its settling, its window, three cycles for the counters in the clk domains to stop, and one cycle to decide.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Step
     - Reference cycles
     - Action
   * - reset, idle
     - while rst_n is low, then until CTRL.start
     - en low (bias and ring off), pre high, pre_sel 01, pfd_en low, lock low
   * - bias
     - 32
     - en high, band 16, vctrl precharged to 0.5 × vdd
   * - band search
     - 6 × 25 + 2 = 152
     - each count: 4 cycles of settling and a 16-cycle window at pre_sel 01; five binary steps from band 16, then the neighbouring band; the count nearer 256 is kept
   * - gain, low tap
     - 77 = 1 + 8 + 64 + 3 + 1
     - pre_sel 00 (0.3 × vdd), count over 64 cycles
   * - gain, high tap
     - 77
     - pre_sel 10 (0.7 × vdd), count over 64 cycles; D = count(0.7) − count(0.3)
   * - gain, return
     - 9
     - pre_sel 01 (0.5 × vdd) for at least 8 cycles while icp is computed (9 cycles)
   * - close
     - 1
     - pre low, pfd_en high
   * - lock detect
     - 65 at least
     - lock after four 16-cycle windows in a row of exactly 64 clk periods
   * - total
     - 413
     - from CTRL.start to lock with a loop that is locked at close

The architecture's plan gives 120 cycles for the band search and 152 for the gain step; the counter's start, drain and decision cycles add 32 and 11.

Calibration rules
-----------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Rule
     - Definition
   * - ring count
     - the sum of four counters of rising clk, falling clk, rising clkq and falling clkq edges, each gated by the window synchronised into its own clock domain; 16 ring periods a reference cycle, so 256 for a 16-cycle window
   * - search step
     - band codes rise in frequency: a count below 256 keeps the trial bit, otherwise it is cleared
   * - neighbour
     - after the fifth step, band L + 1 when count(L) < 256 and L < 31, otherwise L − 1; the band whose count is nearer 256 is kept, L on a tie
   * - band failure
     - cal_fail when the kept count is more than 15 counts (6% of 256) from 256
   * - gain failure
     - cal_fail when D < 134: a band within its budget (Kvco/f at least 0.6 per volt) gives D ≥ 163, and below 134 the count's ±4 exceeds the 3% allowed for the count
   * - icp
     - with P = D × (300 + 5 × fref_code), 16 + icp = floor((2 × 2029750 + P) / (2 × P)), that is K / P rounded half up with K = 2.02975e6, which aims the crossover at 16.9 MHz, then icp clamped to 0 to 31; exact integer arithmetic, a restoring divider of 7 quotient bits
   * - lock
     - set after four 16-cycle windows in a row of exactly 64 clk periods; then the difference between clk periods and four per reference cycle is accumulated, never cleared while locked, and lock drops when it reaches +2 or −2; the windows start again
   * - watchdog
     - in the clk domain: when no reference edge arrives in 32 clk cycles, lock is cleared, pfd_en lowered and pre raised at once; when the reference returns, calibration restarts from the bias step
   * - cal_fail
     - lock is never asserted while cal_fail is set; the ring stays on at mid control in the kept band with the loop open; a new start clears it

The clk counter for lock detection is Gray-coded, runs on the falling edge of clk and is sampled on ref_clk through two flip-flops; in lock the rising clk edges line up with ref_clk, and the falling edge keeps the counter's changes an eighth of a reference cycle from the sampling edge.

Quadrature monitor
------------------

Each reading selects a pair at the cell's one gate and finds, by a 6-bit successive approximation over mon_code, the code c at which the filtered XOR mean m crosses (96 + c)/256 × vdd, so c = floor(256 m) − 96. mon_en is high only while readings run. After a select change the filter settles for 10 cycles (25 ns at 400 MHz, 33 ns at 300 MHz), 16 cycles for the duty readings; each of the six steps gives the ladder 4 cycles, strobes the comparator for one cycle and takes mon_out through two flip-flops, 8 cycles in all.

With clk high for Di and clkq high for Dq of the clk period, and clkq's rising edge d of a period later than a quarter period after clk's, the XOR means are:

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - mon_sel
     - Inputs
     - XOR mean
   * - 000
     - clk, clkq
     - 1/2 + 2d − (Di − Dq)
   * - 011
     - clkq, clkb
     - 1/2 − 2d + (Di − Dq)
   * - 110
     - clk alone
     - Di
   * - 111
     - clkq alone
     - Dq

So 4d = m(000) − m(011) + 2 (m(110) − m(111)), and the quadrature code (c000 − c011) + 2 (c110 − c111) is the rising-edge error in units of 360/1024 = 0.352°, positive when clkq is late. The duty of clk is about (96.5 + c110)/256.

The self-test takes three readings and passes when all three hold: 0 from clk with itself (sel 100, the XOR is always 0, below every tap), 63 from clk with its complement (sel 010, always 1, above every tap) and 32 ± 6 from clk alone (sel 110, the mean of clk is 0.5 × vdd, the tap (96 + 32)/256; ±6 covers duty 50 ± 2% and the ladder's offset).

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Run
     - Reference cycles
     - Readings
   * - quadrature (CTRL.mon_run)
     - 245
     - 000, 011, 110, 111
   * - self-test (CTRL.self_test)
     - 181
     - 100, 010, 110

Registers
---------

APB-lite on ref_clk: psel, penable, pwrite, paddr[3:0], pwdata[7:0], prdata[7:0]; pready is always high (no wait states). A write takes effect in the access phase; prdata is taken in the setup phase. Reserved bits read 0 and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 8 8 54

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Function
   * - 0x0
     - CTRL
     - 0
     - W1
     - 0
     - start: calibration from the bias step, from any state; clears cal_fail
   * -
     -
     - 1
     - W1
     - 0
     - stop: back to idle, ring and bias off, loop open
   * -
     -
     - 2
     - W1
     - 0
     - mon_run: a quadrature reading, ignored while the monitor is busy
   * -
     -
     - 3
     - W1
     - 0
     - self_test: the monitor self-test, ignored while the monitor is busy
   * - 0x1
     - FREF
     - 4:0
     - RW
     - 20
     - fref_code: reference 300 + 5 × fref_code MHz, 0 to 20; a write above 20 stores 20; write before CTRL.start
   * - 0x2
     - STATUS
     - 0
     - RO
     - 0
     - lock
   * -
     -
     - 1
     - RO
     - 0
     - cal_fail
   * -
     -
     - 2
     - RO
     - 0
     - calibration running (bias to close, or a watchdog restart)
   * -
     -
     - 3
     - RO
     - 0
     - monitor busy
   * -
     -
     - 4
     - RO
     - 0
     - self-test passed (last self-test)
   * -
     -
     - 5
     - RO
     - 0
     - self-test failed (last self-test)
   * - 0x3
     - STATE
     - 3:0
     - RO
     - 0
     - sequencer state: 0 idle, 1 bias, 2 band search, 3 gain at 0.3 × vdd, 4 gain at 0.7 × vdd, 5 return to 0.5 × vdd, 6 close, 7 lock detect, 8 locked, 9 failed, 10 watchdog restart
   * - 0x4
     - BAND
     - 4:0
     - RO
     - 16
     - band in use; after calibration the kept band
   * - 0x5
     - ICP
     - 4:0
     - RO
     - 9
     - pump current code, (16 + icp) µA at tt
   * - 0x6
     - COUNT_LO
     - 7:0
     - RO
     - 0
     - kept band's count of ring periods over 16 reference cycles, bits 7:0
   * - 0x7
     - COUNT_HI
     - 3:0
     - RO
     - 0
     - the same, bits 11:8
   * - 0x8
     - GAIN_LO
     - 7:0
     - RO
     - 0
     - D = count(0.7) − count(0.3) over 64 reference cycles, bits 7:0; 0 when count(0.7) ≤ count(0.3)
   * - 0x9
     - GAIN_HI
     - 3:0
     - RO
     - 0
     - the same, bits 11:8
   * - 0xA
     - MON_Q0
     - 5:0
     - RO
     - 0
     - code of reading 000 (clk, clkq)
   * - 0xB
     - MON_Q1
     - 5:0
     - RO
     - 0
     - code of reading 011 (clkq, clkb)
   * - 0xC
     - MON_DI
     - 5:0
     - RO
     - 0
     - code of reading 110 (clk alone), from the last quadrature reading or self-test
   * - 0xD
     - MON_DQ
     - 5:0
     - RO
     - 0
     - code of reading 111 (clkq alone)
   * - 0xE
     - MON_QUAD
     - 7:0
     - RO
     - 0
     - (MON_Q0 − MON_Q1) + 2 (MON_DI − MON_DQ), two's complement, saturated to −128 to 127; 0.352° a unit, positive when clkq is late
   * - 0xF
     - reserved
     - 7:0
     - RO
     - 0
     -

A cold start writes FREF, then CTRL = 0x01, and polls STATUS until lock or cal_fail. To recalibrate, for example after a change of reference, write FREF and CTRL = 0x01 again.

Ports
-----

vc_low and vc_high, from the vctrl window detector, are inputs for band tracking, which is not built; the logic does not use them yet.

INDAQ datasheet
===============

INDAQ is an integer-N charge-pump PLL that makes the quadrature clocks clk and clkq at 1.2 to 1.6 GHz from a 300 to 400 MHz reference, for the PHY of a wide stacked-memory interface. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V ±5% from 0 to 105 °C. The analog cells are schematics with estimated wire loads of 0.15 fF a net (wire = 1), and every row is also held with those loads doubled (wire = 2). The calibration logic is synthesisable SystemVerilog, and a real-number model of the whole IP closes the loop around it. Every figure here names the run that made it and says whether it comes from the schematic or the model.

Operation
---------

A three-stage current-starved ring runs at 16 times the reference. band[4:0] selects one of 32 bands, and vctrl tunes within the band. A reset-free Johnson counter of two TSPC flip-flops, both clocked by the same rising ring edge, divides the ring by 4, so clk and clkq change one ring period apart whatever the ring's duty cycle. clk_buf drives each output into 100 fF. fb_div divides clk by 4 and returns it to the PFD, where it is compared with the reference. The PFD drives a charge pump of (16 + icp) µA into a passive second-order filter.

The loop calibrates itself before it closes. After CTRL.start, indaq_ctrl enables the bias and the ring with vctrl precharged to mid control, finds the band whose ring count over 16 reference cycles is nearest 256 by a binary search and a check of the neighbouring band, counts ring periods over 64 reference cycles at 0.5 × vdd and at 0.3 or 0.7 × vdd, on the half of the control window that holds the lock point, to measure the ring gain there, and sets the pump current in proportion to 1/(gain × fref) from the reference setting fref_code. It then releases the precharge, enables the PFD and watches the clk count against the reference for lock. The pump's replica loop settles in about 240 ns at ss, long before the loop closes 347 reference cycles after en.

Ports of indaq_pll
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V ±5%
   * - ref
     - in
     - reference clock, 300 to 400 MHz
   * - clk, clkq
     - out
     - quadrature clocks, clkq 90° behind clk, 100 fF load each
   * - en
     - in
     - enables the bias and the ring; low holds the ring stopped with ro high
   * - band[4:0]
     - in
     - ring band; band[4] doubles the starving current, band[3:0] remove binary capacitors
   * - icp[4:0]
     - in
     - pump current (16 + icp) µA at tt
   * - pre, pre_sel[1:0]
     - in
     - precharge of vctrl to 0.3 (00), 0.5 (01) or 0.7 (1x) of vdd while pre is high
   * - pfd_en
     - in
     - low holds both PFD flip-flops reset
   * - mon_en, mon_sel[2:0], mon_code[5:0], mon_strobe
     - in
     - quadrature monitor controls
   * - mon_out
     - out
     - monitor comparator output
   * - vc_low, vc_high
     - out
     - vctrl window detector: vc_low is 1 while vctrl is below about 0.35 × vdd, vc_high while it is above about 0.65 × vdd; both 0 while en is low (vctrl window detector below)

Ports of indaq_ctrl
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - reference clock, the logic's main clock
   * - rst_n
     - in
     - asynchronous reset, low active
   * - clk, clkq
     - in
     - quadrature clocks from indaq_pll, for the ring counters, the lock counter and the watchdog
   * - mon_out
     - in
     - monitor comparator output
   * - vc_low, vc_high
     - in
     - vctrl window detector outputs for band tracking: vc_low high while vctrl is below 0.35 × vdd, vc_high while it is above 0.65 × vdd (vc_window); asynchronous, each taken through two flip-flops on ref_clk
   * - psel, penable, pwrite, paddr[3:0], pwdata[7:0]
     - in
     - APB-lite register port on ref_clk
   * - prdata[7:0], pready
     - out
     - APB-lite read data and ready (always high)
   * - en, band[4:0], icp[4:0], pre, pre_sel[1:0], pfd_en, mon_en, mon_sel[2:0], mon_code[5:0], mon_strobe
     - out
     - controls of indaq_pll, named as its ports
   * - lock
     - out
     - loop locked
   * - cal_fail
     - out
     - calibration failed; lock is never asserted while it is set

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Cell
     - Design
     - Devices
   * - bias
     - An amplifier forces 0.4 × vdd across a resistor of the loop filter's type, so the unit current follows vdd/R and R·Icp follows vdd alone. i_cp sources 8 µA and i_mon 4 µA; en low turns both off.
     - 91 FinFETs, 4 R, 1 C
   * - ring_vco
     - Three starved stages with stacked slvt starving devices. A V-to-I of vctrl plus a resistive floor that carries most of the current keeps the ring above 2 GHz at vctrl = 0. The V-to-I reaches the stages through 1:2 mirrors, so its own noise is mirrored twice, not eight times. band[4] adds a 60-fin copy of the 64-fin diode (31:16). Each stage node carries 10 fF fixed and 1, 2, 4 and 8 fF switched in by PMOS switches while their bit is 0.
     - 53 FinFETs, 2 R, 15 C
   * - quad_div
     - Two identical TSPC flip-flops on the rising ring edge, D1 = QB2 and D2 = Q1, each followed by a matched output inverter. Each output carries a copy of the other output's load.
     - 28 FinFETs
   * - clk_buf
     - Four inverters of 4, 10, 24/20 and 64 fins. The third stage is skewed to cancel the flip-flop's early rising edge.
     - 8 FinFETs
   * - fb_div
     - An input inverter on clk, an identical dummy on clkq, and a two-flop TSPC Johnson counter.
     - 24 FinFETs
   * - pfd
     - Two kit DFFASRHQNx1 flip-flops behind matched input buffers, with a delayed reset through kit cells, and complementary outputs aligned by weak latches. Each of up, upb, dn and dnb has a driver sized to its load in the pump (12, 10, 9 and 15 fins into 39, 32, 24 and 52; dn's nmos has 4 fins so that its pulse ends with up's), and dummy gates load all four splitter nodes with 17 fins.
     - 36 FinFETs, 11 kit cells
   * - charge_pump
     - Up and down legs of (16 + icp) units from i_cp, with source-side switches gated by nand(up, icp[k]) and nor(dnb, icpb[k]) and dummy switches on the complements. A pmos gate of 1.25 fins a unit on each dn source node matches its switching charge with the up side's. A replica branch and a symmetric OTA, whose one high-impedance node is vbp on 1 pF, hold the up current equal to the down current at the replica's vctrl.
     - 213 FinFETs, 12 R, 2 C
   * - loop_filter
     - R = 15 kΩ·rscale and C1 = 5 pF·cscale in series, C2 = 125 fF·cscale. While pre is high a transmission gate puts the chosen tap of a resistor ladder onto the C1 node and a second gate shorts R, so both capacitors settle together; the ladder's head and foot switches cut its current while pre is low.
     - 48 FinFETs, 5 R, 2 C
   * - quad_monitor
     - Matched 12-fin complements of clk and clkq, a two-level selector (4-fin first level, 3-fin second level) into one XNOR gate, a two-inverter buffer (3 and 8 fins) that drives a three-section RC filter (20 kΩ/70 fF, 50 kΩ/15 fF, 80 kΩ/25 fF), a 6-bit R-2R reference over 0.375 to 0.621 × vdd and a clocked comparator with an 8-fin latch whose output is 1 when the XOR mean is above (96 + code)/256 × vdd. The buffer keeps the filter's current off the gate, whose edges otherwise moved 4 to 9% faster than the skew (the failure note on the monitor's third attempt).
     - 88 FinFETs, 17 R, 4 C
   * - vc_window
     - A 2 MΩ·rscale ladder taps 0.35 and 0.65 × vdd, and two two-stage comparators compare vctrl with the taps, a pmos pair at the low tap and an nmos pair at the high one, each with vctrl on the diode side of its mirror. Always on while en is high, 2.1 µA at tt in the middle of the window (vctrl window detector below).
     - 47 FinFETs, 4 R, 2 C
   * - indaq_ctrl
     - Synthesisable SystemVerilog: start-up sequencer, band search, gain count and pump code, lock detection, band tracking, watchdog, monitor sequencer and APB-lite registers (Calibration logic below). ``make rtl`` synthesises it against the kit's RVT typical Liberty.
     - 3,341 cells, 471.02 µm² (``make rtl``, Yosys at the typical Liberty, commit 4084ba1; 2,931 cells, 414.64 µm² before band tracking, commit a28db12); placed area in Logic implementation below

Calibration logic
-----------------

indaq_ctrl runs on ref_clk, with its frequency counters on the rising and falling edges of clk and clkq and its lock counter and watchdog on the falling edge of clk. It is reset by rst_n, asynchronously, and then waits with the ring off until software sets CTRL.start, so fref_code can be written first. A new start restarts calibration from any state. While locked, the logic tracks the band: it reads the vctrl window detector every 1024 reference cycles and, after two readings in a row beyond the same threshold, steps to the next band in frequency order towards the window's centre, counts its gain and relocks (Band tracking below).

Sequence
~~~~~~~~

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
   * - gain, mid tap
     - 77 = 1 + 8 + 64 + 3 + 1
     - pre_sel 01 (0.5 × vdd), count over 64 cycles
   * - gain, half tap
     - 77
     - pre_sel 00 (0.3 × vdd) when the kept band's count at mid control was above 256, so that the lock point lies below mid, otherwise pre_sel 10 (0.7 × vdd); count over 64 cycles; D = 2 × \|count(tap) − count(0.5)\|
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
   * - locked, tracking
     - a reading every 1024
     - vc_low and vc_high, synchronised, are read in the 1024th cycle of each run of locked cycles; two readings in a row beyond the same threshold start a tracking step
   * - tracking, present band
     - 77
     - lock dropped, pre high at pre_sel 01 (0.5 × vdd), the present band counted over 64 cycles
   * - tracking, candidates
     - 77 each, up to 3
     - the next code in the wanted direction counted at 0.5 × vdd; if its count is not beyond the present band's in that direction, the next code, up to five codes
   * - gain, return, close, lock detect
     - 77 + 9 + 1 + 65 at least
     - as in calibration, from the kept candidate's count at mid control; with no candidate beyond, the old band and pump code are kept and the loop closes at once

The architecture's plan gives 120 cycles for the band search and 152 for the gain step; the counter's start, drain and decision cycles add 32 and 11.

Calibration rules
~~~~~~~~~~~~~~~~~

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
   * - gain half
     - the lower half (0.3 to 0.5 × vdd) when the kept band's count over 16 cycles at mid control is above 256, otherwise the upper half (0.5 to 0.7 × vdd)
   * - gain failure
     - cal_fail when D < 134, where D is twice the count difference over the half window, a gain below 0.49 per volt of Kvco/f on that half; a count of the wrong sign gives D = 0
   * - gain correction
     - on the lower half, D_eff = D + floor(D/4) − (M − 1024), M the count over 64 cycles at mid control, clamped to 0 to 4095, which scales D by 1.25 − 0.5 x where x = (M − 1024)/(D/2) is the predicted lock point's distance below mid in half windows; on the upper half D_eff = D; registered with D at the end of the tap count
   * - icp
     - with P = D_eff × (300 + 5 × fref_code), 16 + icp = floor((2 × 1957700 + P) / (2 × P)), that is K / P rounded half up with K = 1.9577e6, which aims the crossover at 16.3 MHz, then icp clamped to 0 to 31; exact integer arithmetic, a restoring divider of 7 quotient bits
   * - lock
     - set after four 16-cycle windows in a row of exactly 64 clk periods; then the difference between clk periods and four per reference cycle is accumulated, never cleared while locked, and lock drops when it reaches +2 or −2; the windows start again
   * - watchdog
     - in the clk domain: when no reference edge arrives in 32 clk cycles, lock is cleared, pfd_en lowered and pre raised at once; when the reference returns, calibration restarts from the bias step
   * - cal_fail
     - lock is never asserted while cal_fail is set; the ring stays on at mid control in the kept band with the loop open; a new start clears it
   * - tracking reading
     - while locked and TRACK.enable is set, in every 1024th locked cycle: low when vc_low is high and vc_high low, high when vc_high is high and vc_low low, otherwise none; a reading of none, or leaving the locked state, forgets the last reading
   * - tracking step
     - two readings in a row low ask for a slower band, two high for a faster one; the present band's count over 64 cycles at 0.5 × vdd is taken again, then band ± 1, ± 2 and ± 3 in turn until one counts more (faster) or less (slower) than it; that band is kept with its count as the gain step's mid count, the gain is counted on the lower half when that count is above 1024, and icp follows from the gain as in calibration
   * - tracking refused
     - at band 31 for a faster band or band 0 for a slower one the loop stays closed and locked; with no code beyond within three the old band, icp and gain are kept and the loop closes again; both set STATUS.track_end, and while it is set, readings in the same direction start no step

The clk counter for lock detection is Gray-coded, runs on the falling edge of clk and is sampled on ref_clk through two flip-flops; in lock the rising clk edges line up with ref_clk, and the falling edge keeps the counter's changes an eighth of a reference cycle from the sampling edge.

Only one flip-flop of each ring counter runs on the edge it counts: a toggle stage, the count's lowest bit, which toggles while the synchronised window is high. Its falling edge, one for each pair of counted edges, clocks the upper nine bits and the saturation flag through a kit buffer (clk_cell) that carries a generated clock in the flow's constraints, so the 0.33 ns counter clock sees one flip-flop and an XOR, and the nine-bit increment has two ring periods. The count is exact, holds 1023 once it would wrap, and settles in the same clk period as a binary counter, within three clk periods of the window's end. clk_watch keeps the lowest bit of its 6-bit Gray code and a toggle stage on clk and steps the upper five bits on the toggle stage's falling edge, so each clk period still changes one bit of the code. The watchdog counts quiet clk periods in a 4-bit Gray code above a prescale bit, with the next code and the last-code flag registered a period ahead; it trips on the 32nd quiet period and wraps after it, which an acknowledge, the only thing that clears the trip, also restarts. tests/test_rtl_counters.py holds both modules to the binary counters they replaced, edge by edge.

Band tracking
~~~~~~~~~~~~~

The band kept at calibration holds its target only while the drift of temperature and supply after lock stays inside the control window: from 0 °C, 0.665 V to 105 °C, 0.735 V the ring runs 7.4 to 11% faster at fixed vctrl, which a band's 17 to 30% over the window cannot take from every calibration point (the ring drift note). The window detector vc_window sets vc_low while vctrl is below 0.35 × vdd and vc_high while it is above 0.65 × vdd (0.233 and 0.432 V at 0.665 V), inside the pump's matched window of 0.20 V to vdd − 0.20 V by the comparators' offset and a margin. vc_high means the ring is slow for its target, so a faster band is wanted; vc_low a slower one.

Band codes are not in frequency order everywhere: band 16 runs 10% below band 15 at ss and 11% above it at ff. A step therefore counts ring periods at 0.5 × vdd with the loop open, as the gain step does, first in the present band and then in the next code in the wanted direction, and goes on to the next code, up to five, until one is beyond the present band in that direction. The present band is counted again at each step because the drift that calls for the step, 8 to 10% in the drift case below, exceeds one band step, so a count kept from calibration would order the codes wrongly (the failure note on the stale mid count). The kept code's count becomes the gain step's mid count, and the gain count, pump code, close and lock detection follow as in calibration. A step keeps lock low for 77 × (2 to 6) + 77 + 9 + 1 cycles with the loop open and vctrl at 0.5 × vdd (at 0.3 or 0.7 × vdd for the gain count), then for the relock: 320 to 336 reference cycles in the drift case. While the loop is open clk runs at the counted band's frequency at mid control, off target by up to about one band step; a system that cannot take this during traffic clears TRACK.enable, and lock then holds only for the drifts that the ring drift note finds inside the window.

The logic bench's drift case (tb/logic_tb.sv, case drift) closes indaq_ctrl around the model with the window detector at the parameter file's thresholds, vc_window's ladder taps at 0.35 and 0.65 × vdd, scaled with the model's vdd. It calibrates at 300 MHz at the cold, low-supply extreme, then moves the model ring's drift factor and the model's vdd linearly to the hot, high-supply extreme and back, and checks every reference cycle from lock to the end: each lock drop comes from a tracking step and lock returns within 3000 cycles, C1 and vctrl lie inside 0.20 V to vdd − 0.20 V whenever the loop is closed (vctrl in the cycles whose sample, 20 ps before the reference edge, falls outside a pump pulse), TRACK counts the steps seen, and STATUS.track_end stays low. Figures from ``signoff sim signoff/indaq.toml logic --corner tt`` (model, tt parameter file; commit 8921487 with thresholds at 0.25 V and vdd − 0.25 V, and again with the ladder's thresholds on the merge of the window detector, with the same figures):

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Item
     - Value
   * - calibration
     - 300 MHz, fref_code 0, vdd 0.665 V, drift factor 1.00; the ring table × 1.0063, so that the kept band's mid frequency lies 0.35 of a step above the target: band 11, icp 11, vctrl 0.3358 V
   * - without tracking
     - band 11 at the hot extreme runs 4.813 GHz at 0.20 V, above the 4.800 GHz target: its lock point would lie below the window
   * - drift
     - ring frequency × 1.00 to 1.11 and vdd 0.665 to 0.735 V over 8,000 reference cycles (26.7 µs), back over 8,000, then 2,048 cycles at the cold extreme
   * - rate
     - 3.94 °C/µs and 2.62 mV/µs together
   * - steps
     - one: band 11 to band 10 at a drift of +9.61%, vdd 0.7262 V; lock regained 336 cycles after it dropped
   * - loop closed
     - vctrl outside pump pulses 0.2166 V to vdd − 0.2879 V; C1 0.2168 to 0.3771 V
   * - inside pump pulses
     - 77 samples, vctrl 0.1800 to 0.2603 V
   * - loop open for the counts
     - 240 cycles, vctrl at the precharge taps, 0.2179 to 0.4685 V

The eleven cases of that run took 36.1 CPU seconds, the drift case 18,824 reference cycles of them. On a copy of commit 76275fc with the step's direction swapped (vc_low asking for a faster band), run by hand outside CI, the case stepped from band 11 to band 12, vctrl and C1 left the window, lock stayed lost for 1,943 cycles and the case failed. Tracking acts only after lock: the model bench's cold starts at 300 and 400 MHz (``signoff sim signoff/indaq.toml model --corner tt --at wire=1 -j 2``, on the logic and model of commit 8921487, to which later commits change only a comment, schematic, with the temp = 0 own rows at tt) read the same cycles, bands, pump codes and final vctrl as the logic and model of commit a28db12 on the same parameter files; lock_us is 1.45 µs at tt, wire = 1.

The rate that the logic follows is set by the readings: a threshold crossed just after a reading is read twice more, 2048 reference cycles (6.83 µs at 300 MHz, the slowest reference) before the loop opens, and the 32.75 mV from vc_window's lower threshold to the window's edge at 0.665 V (0.35 × vdd) is 2.39% of ring frequency at the Kvco/f of 0.73 per volt from 0.20 to 0.30 V in band 11 of the model's tt table. That allows 11% of drift in 31.4 µs, 3.3 °C/µs; a lower Kvco/f lowers the limit in proportion (0.62 per volt, the lowest at mid control at ss in the ring drift note, gives 2.8 °C/µs). Runs of the same case at faster ramps (``+drift_cycles=N``, commit 6b6845e, outside CI) held the window with 6,000 cycles each way (5.25 °C/µs, lowest vctrl 0.2246 V) and 4,000 (7.88 °C/µs, 0.2049 V, the crossing falling early in a reading's interval) and left it with 3,000 (10.5 °C/µs: C1 reached 0.20 V at cycle 2931, before the first step, and lock was lost) and 2,000. A drift that outruns tracking loses lock, and the logic stays in lock detection until the loop locks again or CTRL.start recalibrates; tracking acts only while locked. The rate stated for the IP is half the drift case's, 2 °C/µs with 1.33 mV/µs (11% of ring frequency in 52.5 µs); real temperature and supply drift is far slower.

The precharge taps are 0.3, 0.5 and 0.7 × vdd, so at 0.665 V the gain step's taps lie at 0.1995 and 0.4655 V, 0.5 mV outside the window; they are used with the pfd off, and the drift case records the open-loop samples apart. Right after a relock, vctrl on C2 falls below 0.20 V inside the acquisition's dn pulses (down to 0.130 V in a run of the case at a 40 µs ramp on commit 6b6845e, 0.180 V in the run above), since the loop closes at whatever phase fb has (the failure note on the relock's pump pulses); C1 stays inside the window.

The kept band's lock point against the extremes of temperature and supply at ss, with and without tracking, from the ring drift study (the ring drift note, ``make plot-ring-drift``):

.. image:: ring_drift.png

The ideal-clock bench (``make rtl``) feeds counts for a seam like ss's, band 21 7% below band 20 and band 22 3% below it, and checks that vctrl high steps from band 20 to band 23, the first faster code, and vctrl low from band 23 to band 22; that with band 21 12% below band 20 no code within three is faster, so band 20 stays with STATUS.track_end set and lock regained, and further readings do not open the loop; that band 0 with vctrl low stays locked with the flag; and that with TRACK.enable clear nothing moves.

Band seam
~~~~~~~~~

band[4] switches ring_vco between its two current ranges, so the step from band 15 to band 16 is not set by the capacitor code, and it moves with the corner. The step at 0.5 × vdd comes from the model bench's ring table, the steps at 0.20 V and vdd − 0.20 V from the ring bench (schematic; wire = 1 / wire = 2). The largest band step in use is the largest first step of the tracking rule with exact counts at vc_window's taps; the last column takes as well a count error of 4 and both thresholds 15 mV nearer mid control or further out:

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 14 10 12 14 14

   * - Corner
     - Band 15 to 16 at 0.5 × vdd (%)
     - at 0.20 V (%)
     - at vdd − 0.20 V (%)
     - Bands kept
     - Smallest lock margin (mV)
     - Largest band step in use (mV)
     - with count error and thresholds ±15 mV (mV)
   * - tt
     - −3.0 / −0.6
     - −2.2 / +0.3
     - −4.4 / −2.0
     - 10–21 / 11–22
     - 86 / 90
     - 68 / 78
     - 70 / 81
   * - ss
     - −11.5 / −9.3
     - −10.6 / −8.4
     - −12.9 / −10.7
     - 21–29 / 21–30
     - 62 / 58
     - 83 / 94
     - 86 / 97
   * - ff
     - +7.0 / +9.6
     - +8.0 / +10.6
     - +5.3 / +7.8
     - 0–11 / 0–11
     - 112 / 111
     - 55 / 64
     - 57 / 66

The band search and the tracking rule cover the seam at every corner and wire load. At tt the seam lies inside 4.8 to 6.4 GHz, and band 16 runs between bands 14 and 15 at wire = 1, so codes 14 to 17 are not in frequency order there; each range still rises with its code, the neighbour check after the fifth step compares band 15 with band 16, and the step across the seam is at most 3.0% at mid control. At ss band 16 runs 8 to 13% below band 15 and stays below 4.8 GHz over the whole window, so the search's first count, at band 16, is below 256 for every target and the search stays in the upper range, which covers the span alone. At ff band 16 runs 5 to 11% above band 15, and band 15 already runs above 6.4 GHz at 0.20 V, so the first count is above 256 for every target and the search stays in the lower range. At ss and ff the other side of the seam is never kept, and the tracking rule does not reach it from the bands kept.

The check, ``make band-cover`` (scripts/band_cover.py), runs rtl/band_search.sv in Icarus (tb/band_cover_tb.sv) on counts from the ring table at 0.5 × vdd, for 321 targets from 4.8 to 6.4 GHz in 5 MHz steps and each of the 729 combinations of −4, 0 and +4 counts on the six counts. No search set cal_fail, the kept count was at most 11 counts from 256 against the 15 that set it, and the kept band's lock point for the target lay inside 0.20 V to vdd − 0.20 V in every search, at least the smallest lock margin above from the nearer edge. For the tracking rule the check takes the bands kept and every band the rule reaches from them in three steps either way. From each, and in each direction, it applies the rule to the mid-control frequencies: up to five codes are counted, as the logic counts them (TRK_REACH in rtl/ctrl_seq.sv), and the first beyond the present band becomes the band. It places a trip at a threshold of vc_window, 0.35 or 0.65 × vdd of the table, and finds the new band's lock point at the trip's frequency. A landing beyond the same threshold but inside the window steps again. The check runs the rule at the ladder's taps, again with both thresholds 15 mV nearer mid control and again with both 15 mV further out; the window bench's lowest and highest thresholds under mismatch lie within 15 mV of the taps at tt, ss and ff (vctrl window detector below). In all three, with exact counts and with an error of 4 in the gain step's 1024 on each count, every step lands between the two thresholds. The count error does not raise the largest step; the moved thresholds raise it by up to 3 mV. The largest step in use, 97 mV at ss, wire = 2, stays below the 150 mV band step that the window bench's gap row clears, so BAND_STEP_MV in bench/window.py is left at 150 mV. At tt, wire = 1 the rule lands on the nearer code rather than the band nearest in frequency in four cases (band 14 up to 15 over band 16, for example), and they land between the thresholds as well.

The ring tables are from ``signoff sim signoff/indaq.toml ring --corner C -j 2`` and from the model bench. The model bench ran as ``signoff sim signoff/indaq.toml model --corner C --at wire=W`` at tt, wire = 1 and at ss, both wires. At tt, wire = 2 and at ff it ran outside signoff as ``bench/loop.py --mode model --corner C --wire W``, as ``make model-params`` runs it. All of these ran on the cells of commit a28db12. The check ran at commit e99200e with thresholds at 0.25 V and vdd − 0.25 V and three codes a step; the figures here are from its rerun at commit 38b8ec1 on the same tables, with the thresholds and reach above, as ``make band-cover RUNS=DIR`` on copies of the ring bench logs and model bench tables laid out as a signoff run; no simulation was run again. The tables predate the parameter file's window records, so the copies carry window_low and window_high at 0.35 and 0.65 × vdd, as bench/loop.py now writes them; the check does not read them. The ring bench took 2.6 to 2.9 CPU minutes a corner for both wire loads and the model bench 2.8 to 3.8 a point; the rerun of the check took 15.4 CPU minutes for twelve tables, about 77 CPU seconds a table.

The signoff sim runs of the model bench at ss also ran the points of the project's own crossing rows, ss at 0 °C with and without the passives at 0.8; with ``--at wire=2`` they ran at wire = 2 as well. The same check on their tables covers the seam at ss, 0 °C, and on the model bench's tables of the tt crossing runs at tt, 0 °C, at wire = 1. At ss, 0 °C with the passives at 0.8 the search stays in the lower range (bands 3 to 13 at wire = 1, 4 to 13 at wire = 2) and covers it. There the tracking rule reaches band 15 from band 13, and going up from band 15 the first faster code is band 20 at wire = 1 and band 19 at wire = 2, past three codes and within the five that the rule counts; the step lands between the thresholds. The largest band step in use at the crossings is 75 / 83 mV at ss, 0 °C, 74 / 86 mV there with the passives at 0.8 (wire = 1 / wire = 2), 66 mV at tt, 0 °C and 63 mV there with the passives at 0.8 (wire = 1); with the count error and the moved thresholds, 79 / 87, 80 / 91, 70 and 67 mV.

The ring drift note runs the same search at each temperature and supply extreme of the three processes. No target between band 15 and band 16 sets cal_fail there. It also gives the drift study with band tracking.

Quadrature monitor
~~~~~~~~~~~~~~~~~~

Each reading selects a pair at the cell's one gate and finds, by a 6-bit successive approximation over mon_code, the code c at which the filtered XOR mean m crosses (96 + c)/256 × vdd, so c = floor(256 m) − 96. mon_en is high only while readings run. After a select change the filter settles for 24 cycles (60 ns at 400 MHz, 80 ns at 300 MHz), and the first decision comes 2 cycles later. Each of the six steps gives the ladder 2 cycles, strobes the comparator for one cycle and takes mon_out through two flip-flops, 5 cycles in all, so a reading takes 54 cycles.

The largest step between quadrature readings is 64 LSB (the ladder's range, from 000 to 011 at ±22°); the self-test's clk-alone reading follows clk with its complement, a step of 128 LSB. ``make monitor-settle`` (bench/monitor_settle.py) steps sel between 110 and 111 with clk high and clkq low, so the gate's buffer drives y from rail to rail into the filter, ladder and comparator of the schematic, and takes the time until fout stays within a quarter LSB, scaled to each step size (the filter is linear). Figures of the schematic at commit 960c360, the slower of the rising and falling step:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 64 LSB, wire = 1 (ns)
     - 64 LSB, wire = 2 (ns)
     - 128 LSB, wire = 1 (ns)
     - 128 LSB, wire = 2 (ns)
   * - tt
     - 28.1
     - 28.3
     - 31.4
     - 31.6
   * - ss (passives 1.2)
     - 40.6
     - 40.8
     - 45.4
     - 45.6
   * - ff (passives 0.8)
     - 18.0
     - 18.2
     - 20.1
     - 20.3

The worst, 45.6 ns at ss, wire = 2, leaves 14.4 ns of the 60 ns settle at 400 MHz, and 19.2 ns for a quadrature step. These are the filter's settle times alone; the architecture's monitor budget of 25 ns is missed, and stands in ``signoff/pending``.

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
     - 217
     - 000, 011, 110, 111
   * - self-test (CTRL.self_test)
     - 163
     - 100, 010, 110

Registers
~~~~~~~~~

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
   * -
     -
     - 6
     - RO
     - 0
     - track_end: the last tracking step wanted was refused, at band 0 or 31 or with no code within three beyond the present band; cleared by a step taken or by CTRL.start
   * - 0x3
     - STATE
     - 3:0
     - RO
     - 0
     - sequencer state: 0 idle, 1 bias, 2 band search, 3 gain at 0.5 × vdd, 4 gain at 0.3 or 0.7 × vdd, 5 return to 0.5 × vdd, 6 close, 7 lock detect, 8 locked, 9 failed, 10 watchdog restart, 11 tracking: present band at 0.5 × vdd, 12 tracking: candidate band at 0.5 × vdd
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
     - kept band's count of ring periods over 16 reference cycles, bits 7:0, from calibration (a tracking step does not change it)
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
     - D, twice the count difference over 64 reference cycles on the half window, bits 7:0; 0 when the count at the tap is on the wrong side of the mid count, 4095 past 12 bits
   * - 0x9
     - GAIN_HI
     - 3:0
     - RO
     - 0
     - the same, bits 11:8
   * -
     -
     - 7
     - RO
     - 0
     - half: 1 when the gain was counted from 0.3 to 0.5 × vdd, 0 from 0.5 to 0.7 × vdd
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
     - TRACK
     - 0
     - RW
     - 1
     - enable: band tracking while locked
   * -
     -
     - 1
     - RO
     - 0
     - direction of the last step wanted: 1 to a faster band (vctrl high), 0 to a slower one; cleared by CTRL.start
   * -
     -
     - 7:2
     - RO
     - 0
     - tracking steps taken since CTRL.start, saturating at 63

A cold start writes FREF, then CTRL = 0x01, and polls STATUS until lock or cal_fail. To recalibrate, for example after a change of reference, write FREF and CTRL = 0x01 again.

Model
-----

The model has two parts. model/transfer.py and model/calibration.py give the loop's bandwidth and phase margin from the sampled phase transfer, and the real-number SystemVerilog blocks in model/ run the logic's sequence around the analog cells' behaviour. Both take their parameters from block simulations of the schematic that the model bench (bench/loop.py --mode model) makes at each corner and writes into a parameter file. The real-number blocks, their ports, the parameter file and their use in an SoC testbench are described in the model reference (doc/model.rst).

Block measurements
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Measurement
   * - ring band table
     - all 32 bands at four control voltages from 0.20 V to vdd − 0.20 V, ring_vco with quad_div as load
   * - pump currents
     - up and down currents over 0.18 V to vdd − 0.18 V at icp 0, 16 and 31, with the bias cell, by a DC sweep
   * - R, C1, C2
     - read from the netlist at the corner's rscale and cscale
   * - quad_delay, fb_delay
     - ring edge to clk, and the clk edge that fb_div switches on (its falling edge) to fb, with the ring at the 400 MHz lock point
   * - pfd_reset, PFD delay
     - the reset pulse with up and dn both high, and the input-to-output delay, with the pump as load
   * - pump_charge
     - net charge a reference cycle into vctrl, held at the 400 MHz lock point of the timing band, from bias, pfd and pump at zero phase error (charge run, below); the model's pump adds it while up and dn are both on

Loop equations
~~~~~~~~~~~~~~

For each reference from 300 to 400 MHz in 25 MHz steps and each band whose lock point lies in the control window of 0.20 V to vdd − 0.20 V:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Quantity
     - Equation
   * - lock point
     - f_b(v_L) = 16 × fref; Kvco is the slope there, from the quadratic through the three nearest table points
   * - gain count
     - D = 2 (c(0.5) − c(0.3)) when floor(16 f_b(0.5 vdd) / fref) > 256, otherwise D = 2 (c(0.7) − c(0.5)), with c(x) = floor(64 f_b(x vdd) / fref); f_b is linear between table points
   * - corrected count
     - D_eff = D + floor(D/4) − (c(0.5) − 1024) on the lower half, clamped to 0 to 4095; D_eff = D on the upper half
   * - pump code
     - 16 + icp = floor((2K + P) / (2P)), P = D_eff × fref_MHz, K = 1,957,700, clamped to icp 0 to 31 (the logic's rule, held to the RTL by a test)
   * - pump current
     - Icp = (I_up + I_dn)/2 at (icp, v_L), linear in code between the measured codes
   * - filter
     - Z(s) = (1 + s a) / (s (C1 + C2)(1 + s b)), a = R C1, b = R C1 C2 / (C1 + C2)
   * - forward path
     - H(s) = Kvco Z(s) e^(−sτ) / (N s), N = 16, τ = quad_delay + fb_delay + PFD delay
   * - sampled open loop
     - L(z) = Icp T K′ [T z/(z − 1)² + (a − b − τ)/(z − 1) − (a − b) e^(τ/b) q/(z − q)], K′ = Kvco / (N (C1 + C2)), T = 1/fref, q = e^(−T/b)
   * - closed loop
     - T_cl(f) = Icp H(j2πf) / (1 + L(e^(j2πfT)))
   * - bandwidth, phase margin
     - the magnitude of T_cl falls to 1/√2; 180° + arg L where the magnitude of L is 1

K aims R × Icp × Kvco at 2π × 16 × 16.3 MHz. The ring's gain is not uniform over the control window: at tt it is 3.0 GHz/V from 0.20 to 0.25 V and 4.4 GHz/V from 0.30 to 0.40 V. The gain count measures the secant over the half window that holds the lock point; on its own it puts the gain at the lock point at 0.70 to 1.29 of that secant over the corners, wire loads and cold crossings: low at lock points near 0.20 V, and high at lock points just below mid control, where the lower half's secant takes in the flat part near the floor. The logic's gain_corr therefore corrects the lower half's count by the predicted lock point: (c(0.5) − 1024)/(D/2) is the lock point's distance below mid in half windows, x, and D_eff is D × (1.25 − 0.5 x), one shape for every corner. The gain at the lock point is then 0.898 to 1.124 of the gain that D_eff stands for (the model bench's own figure at tt, ss and ff, wires 1 and 2, ss at 0 °C, and ss at 0 °C with the passives at 0.8, wire = 1, in the release run of commit 6a37170, schematic; 0.90 to 1.12 by model/calibration.py with ss at 0 °C and the passives at 0.8 at wire = 2 as well, ``signoff sim`` at commit e84e6d9), still outside the architecture's ±8%, which no correction from these two counts reaches (the failure note on the secant gain). The gain register holds the bare D.

Noise
~~~~~

Random jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. The model bench runs the budget at the lowest, middle and highest lock points in use at 300 MHz and at 400 MHz. At each it measures the ring's impulse sensitivity from 24 charge kicks of 1 fC in one transient, the device noise of one stage by .noise at 16 bias points of the cycle, with each device's flicker on its own, the V-to-I's noise referred to vctrl, and the noise of the locked pump and of the filter by .noise. The reference and the dividers are estimates with their reasons. model/noise.py shapes each source by the sampled loop's transfer at that lock point and integrates from 100 kHz to 150 MHz at 400 MHz and to 149.85 MHz, just under fref/2, at 300 MHz. jitter_ps is the worst lock point's. The method, every lock point's figure and the budget by source are in the phase noise reference (doc/noise.rst).

The worst lock point is the lowest in use at its reference, near the window's floor, at every corner and wire load but ss, wire = 2, where it is the highest at 300 MHz. The estimate is 2.831 / 2.992 ps at tt (300 MHz, band 13 / band 14), 2.526 / 3.038 ps at ss (300 MHz, band 22 / band 15) and 2.513 / 2.458 ps at ff (300 MHz, band 5 / 400 MHz, band 14) (wire = 1 / wire = 2; model bench in the release run of commit 6a37170, schematic), so the jitter row (at most 5 ps) and the stretch row (at most 4 ps) both hold at every corner and wire load. The V-to-I, reaching the stages through 1:2 mirrors, sets 49.7% of the worst case, ss, wire = 2, at the highest lock point in use (0.448 V), and the ring stages' white noise most of the rest. The free ring's L(1 MHz) at tt, wire = 2, −72.7 dBc/Hz scaled to 5.6 GHz, lies 7.3 dB above the ring budget of −80 dBc/Hz at 5.6 GHz in the architecture's budgets table.

.. image:: phase_noise.png

Typical parameters
~~~~~~~~~~~~~~~~~~

From ``make model-params`` (the model bench at tt, wire = 1, schematic), which writes model/indaq_params_tt.txt:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Value
   * - R, C1, C2
     - 15 kΩ, 5 pF, 125 fF
   * - pump current at icp 0, 16, 31 (0.35 V)
     - 15.9, 31.9, 46.8 µA up; 15.9, 31.8, 46.8 µA down
   * - quad_delay, fb_delay, PFD delay
     - 47.2, 22.3, 114.9 ps (loop delay 184.4 ps)
   * - PFD reset pulse
     - 58.2 ps

Verification
------------

``signoff run signoff/indaq.toml`` runs every bench below at tt, ss and ff, each at wire = 1 and wire = 2 unless the bench has no corners, and holds each figure to the specification. The planted faults are patches applied to a copy: band bits 0 and 3 swapped at the capacitor bank (must fail band_overlap), the pump's unit mirror with half its fins (must fail bandwidth_low), and the band search's comparison inverted (must fail logic_bench).

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Bench
     - Cells
     - Method
   * - ring
     - ring_vco, quad_div as load
     - bench/ring.sp: each band code from zero with band and en driven by kit inverters, four periods counted at 0.20 V and four at vdd − 0.20 V; a code whose edges are missing after windows four times as long stops the bench with no figures
   * - loop
     - every cell
     - bench/loop.py, split of the closed loop (below)
   * - quad
     - ring_vco, quad_div, both clk_buf, fb_div and quad_monitor as loads
     - bench/quad.py: the ring nominal at 6.4 GHz, 100 fF on clk and clkq, and for each of 30 fixed seeds a copy of quad_div, clk_buf, fb_div and quad_monitor with its own draw of delvtrand (18 mV/√(nfin × nf) on every FinFET, indaq/mismatch.py), each on its own nominal ring started from the nominal chain's state; rising- and falling-edge quadrature and the duty of clk and clkq at the 50% crossing over two clk cycles
   * - monitor
     - quad_monitor, both clk_buf
     - bench/monitor.py: clk and clkq at 1.6 GHz through kit BUFx2 cells and clk_buf with 100 fF each, five skews from −10 to +10°, clkq at 51% duty, and mismatch seeds 1 to 3 at ±10° on quad_monitor and clk_buf; the codes come from the transistor monitor under mon_seq run in ngspice through d_cosim (split below)
   * - model
     - every cell
     - bench/loop.py --mode model: block measurements, the charge run at zero phase error (Static phase offset below), parameter file, loop transfer over bands and references, the noise budget (Noise below), and the cold start of the logic with the real-number model at 300 and 400 MHz
   * - window
     - vc_window, loop_filter's R, C1 and C2
     - bench/window.py: dc sweeps of vctrl up and down through both thresholds, nominal and 30 fixed mismatch seeds, and four runs with vctrl ramped through each threshold behind the filter (vctrl window detector below)
   * - logic
     - none
     - tb/logic.sh: the logic around the real-number model on model/indaq_params_tt.txt, eleven self-checking cases (the model reference, Logic bench)
   * - reset
     - none
     - tb/reset.py: Icarus runs indaq_ctrl through reset with clocks running and counts outputs that are X or Z
   * - flow
     - none (indaq_ctrl)
     - flow/run.py: indaq_ctrl through the kit's stock OpenROAD flow to the routed final report on three cores (Logic implementation below); setup and hold slack are the worst over the slow and fast Liberty and every path group, route_violations what the detailed router leaves

The loop bench splits the closed loop, because one whole transistor loop takes 162 to 178 CPU minutes a corner:

1. The ring is measured at the corner to choose the band and vctrl for 6.4 GHz and fit f(vctrl) through five points around the lock point; the same deck measures the ring-to-clk and clk-to-fb delays and the fb edge rate. The pump code is preset at the logic's crossover aim from the gain at the lock point.
2. An operating point of bias, charge_pump and loop_filter, and a short held transient of the pfd, give every node of these cells settled, so the pump's replica loop does not start from zero. The charge run at the lock point and pump code gives charge_fc, which the model comparison takes as its pump's term.
3. The settling run keeps pfd and charge_pump as transistors, bias cut to its pump mirror and loop_filter to its network and switches, with the static gate nets they leave held at the operating point of step 2, and replaces ring_vco, quad_div, clk_buf and fb_div by a behavioural oscillator and divider fitted in step 1. The loop closes in the second reference cycle with fb 100 ps late and runs 150 reference cycles. It gives settle_ns, phase_offset_ps and model_error_pct, and the plot below.
4. Two transistor runs of the whole deck, with the monitor running, start from the settling run's end for bias, pump and filter, from the ring measurement's state 0.4 ns before an fb edge for the ring and dividers, and from an operating point of the monitor alone. The static logic of bias, loop_filter and quad_monitor (the bias core, the precharge logic, the monitor's select and code drivers and its ladder switch) is held at its operating point, and each held copy draws the supply current of the devices it leaves out, measured beside it, so power_mw keeps it. Each run closes on the fb edge 0.4 ns into the run, placed before the run 20 ps late or 20 ps early against the settling run's lock point (its phase_offset_ps), and runs ten reference cycles at a largest step of 3.1 ps; the bench stops when a first phase error misses its placed step by more than 3 ps. Both must count 16 ring periods in every reference cycle, the late run must end with vctrl above the early run's, and the two phase errors must end closer than the 40 ps they started apart. They give spur_dbc and power_mw.

locked is 1 only when the settling run locks (over its last 16 cycles the fb-to-ref spread is under 2 ps and vctrl, sampled once a cycle just before the ref edge, drifts less than 1 mV) and both transistor runs show the count and the sign. A test runs the bench on behavioural stand-ins with the pump reversed, which must read unlocked; ``make loop-polarity`` runs the bench on a copy of the transistor design with up and dn swapped, which read locked = 0 with the error growing from 100 to 312 ps in seven cycles (tt, wire = 1, about 20 CPU minutes, outside CI).

The settling run of the loop bench at tt, wire = 1 in the release run of commit 6a37170 (``make plots``):

.. image:: lock_tt.png

Sign-off runs the loop bench at 400 MHz. It was also run outside CI at 317 MHz, whose period of 3154.57 ps is not a whole number of picoseconds, and at 300 MHz (``bench/loop.py --mode loop --fref F``, the split bench as ``make loop`` runs it, wire = 1, on the schematic): at tt with ``--corner tt``, and at ss, 0 °C with the ss corner's models, supply and passives at 0 °C set in the ``SIGNOFF_*`` variables that the bench otherwise takes from the sign-off tool. The first three runs are on the cells of commit 97419c4, before the repair of the static phase offset and the V-to-I's 1:2 mirrors; the fourth is on the cells of commit cc925a8, the present ones. Every deck's stop is rounded up to whole picoseconds, and the run is held to that stop (the failure note on the loop bench's stop time).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - wire = 1
     - tt, 317 MHz
     - tt, 300 MHz
     - ss, 0 °C, 317 MHz
     - tt, 300 MHz
   * - commit
     - c18a513
     - 743d3e9
     - dd43513
     - cc925a8
   * - locked (1 = yes)
     - 1
     - 1
     - 1
     - 1
   * - band / icp
     - 12 / 10
     - 11 / 12
     - 24 / 12
     - 11 / 11
   * - settle_ns
     - 176.7
     - 173.3
     - 239.7
     - 166.7
   * - phase_offset_ps
     - −13.25
     - −13.25
     - −14.39
     - +0.97
   * - spur_dbc
     - −56.84
     - −56.12
     - −57.75
     - −57.15
   * - power_mw
     - 0.497
     - 0.485
     - 0.4494
     - 0.6635
   * - model_error_pct
     - 16.04
     - 15.59
     - 18.2
     - 1.83
   * - bench_cpu_min (ngspice runs, loaded machine)
     - 13.3
     - 16.3
     - 18.7
     - 12.8

On the present cells the reference spur at 300 MHz, −57.15 dBc, is given beside the one at 400 MHz in Results (tt, wire = 1).

Results
-------

The table is generated by ``make results-table`` from the folder of a whole ``signoff run`` (scripts/results_table.py) and names its run. The ring rows come from the ring bench, the quadrature and duty rows from the quad bench, the model rows from the model bench (block measurements of the schematic at the corner, then the loop and noise budgets and the real-number model), the loop rows from the split loop bench and the monitor row from the monitor bench.

.. include:: results.rst

The ring's frequency at both ends of the control window in every band, from the ring bench of the same run at wire = 1 (``make plots``), with the 4.8 to 6.4 GHz range shaded:

.. image:: ring_bands.png

The monitor bench splits quad_monitor at its buffer's output y: before y everything switches at 1.6 to 3.2 GHz and nothing depends on the filter but through R1, after it nothing switches faster than the reference. Run A simulates the whole monitor with the kit buffers and both clk_buf at 1.6 GHz for four clock periods at each selection a case reads, the filter preset near its level, and measures the skew and duty at the monitor's inputs; the buffer's output resistance is fitted from the period means of v(y) and i(R1) over all of a case's selections. Run B simulates the filter, ladder, comparator and latch of the same mismatch-drawn copy under mon_seq through d_cosim, with y driven from each reading's mean behind that resistance and the ripple, to the fifth harmonic and in phase with the clocks, added as charge; the bench checks that every reading ends and every select change comes where the RTL's timing puts it. Both runs take a largest step of 2 ps: at 4 ps the gate's mean sat up to 0.26 mV off, enough to move a reading at a code's edge. With the present cell and a settle of 24 cycles the split read every one of the 40 readings of the whole transistor bench (``make monitor-full``) at tt, wire = 1, both at 2 ps, and the whole run's error_deg was 0.8702° (the split's is in the table below); the monitor agreement reference (doc/monitor_agreement.rst) lists every code of both runs, with the commit. On the design of the clean-clone CI run of commit 4084ba1 the split again read all 40 readings alike at ss, wire = 1 (error_deg 0.8565 split, 0.8575 whole, 74.5 CPU minutes; doc/monitor_agreement_ss.rst) and at ff, wire = 1 (0.5273 split, 0.5302 whole, 70.7 CPU minutes; doc/monitor_agreement_ff.rst). That whole run took 74.8 CPU minutes; the split runs below stay within the architecture's 5 CPU minutes for the monitor bench. The whole bench was run at tt, wire = 1 only; with the previous cell the split read every reading of it at ss, wire = 1 and tt, wire = 2 (48 each, 4 ps) and differed by a code on seed 2 at 4 ps (the failure note on the split's agreement). In the run of the table, at a settle of 24 cycles, the monitor bench took 3.38 to 3.65 CPU minutes a run, and the split loop bench 9.51 to 12.8.

The split bench was run outside the sign-off tool at each corner and wire load with the settle of 24 cycles (``python3 bench/monitor.py --mode split --corner C --wire W --jobs 2``, the schematic netlists, the bench and mon_seq of commit 4e6a72a), against the monitor row's 1.5°:

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 22 28

   * - Corner
     - Wire
     - error_deg (°)
     - CPU minutes
     - Worst case
   * - tt
     - 1
     - 0.8685
     - 3.81
     - seed 2, −10°
   * - tt
     - 2
     - 0.9303
     - 3.53
     - seed 2, +10°
   * - ss
     - 1
     - 0.8565
     - 3.48
     - seed 2, −10°
   * - ss
     - 2
     - 0.9401
     - 3.52
     - seed 2, +10°
   * - ff
     - 1
     - 0.5273
     - 3.45
     - seed 2, −10°
   * - ff
     - 2
     - 0.8781
     - 3.55
     - seed 2, −10°

In the release run of commit 6a37170 (signoff run, schematic) the logic bench ran its 11 cases with no failure, the reset test left no output unknown, and the model bench's cold start, with the gain step on the half window and the corrected gain count, chose these bands and pump codes (wire = 1 / wire = 2). The codes differ by more than one between wire loads where the kept band's mid count falls on the other side of 256, so the gain is counted on the other half.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Reference
     - tt
     - ss
     - ff
   * - 300 MHz, band / icp
     - 11 / 9, 11 / 10
     - 22 / 19, 22 / 17
     - 0 / 9, 0 / 9
   * - 400 MHz, band / icp
     - 21 / 5, 21 / 6
     - 29 / 10, 29 / 12
     - 10 / 3, 11 / 2

Both cold starts locked at every corner and wire load, and lock_us, the 300 MHz cold start's, is 1.45 µs (435 reference cycles) everywhere but ff, wire = 1, where it is 1.503 µs (451 cycles), over the stretch row's 1.5 µs.

The split loop bench costs 94 to 103 million device-iterations a run (``bench/loop.py --mode loop`` at tt, ss and ff, wire = 1, and tt, wire = 2, commit 55828b0), 14.4 to 21.9 CPU minutes as measured on a loaded machine, against the architecture's budget of 15; the failure note on the split bench's CPU budget gives its four attempts. Where the pfd's kit cells switch fastest (ff, wire = 1) the settling run's guard step is 0.66 of the fb edge's rise time, 4.06 ps, and the first attempt succeeds at every corner and wire load; the retry with gear stays as a safety net.

Static phase offset
-------------------

With ref and fb in phase at the pfd, the pfd and pump put a net charge Q into vctrl each reference cycle, and the loop rests where the pump's net on-time cancels it, about −Q/Icp from ref. The charge run measures Q: bias, pfd and pump as transistors, vctrl held at the lock point by a source whose current is integrated, and ref and fb from one source through two kit BUFx2 cells. Bias and pump start from an operating point with the switches off and the pfd from a short cleared transient; six reference cycles at 400 MHz follow, with steps of at most 1 ps about each edge, and charge_fc is the mean charge from mid-cycle to mid-cycle over the last four. The model bench runs it at the 400 MHz lock point of its timing band and that point's pump code (own rows charge_low and charge_high, ±0.1 fC at every corner and wire load) and writes it into the parameter file as pump_charge; the loop bench runs it at its own preset and pump code and gives it to the model comparison.

The first pfd and pump put +0.344 fC a cycle into vctrl (charge run at tt, wire = 1, icp 8, 0.35 V, cells of commit 97419c4, outside sign-off), and the loop sat 11 to 21 ps early. The repair is in the failure note on the static phase offset. The table compares the split loop bench of commit 4332d7f (before) with ``signoff sim signoff/indaq.toml loop --corner C --at wire=W`` on the cells of commit 58b3041 (after); every figure is from the schematic, with charge_fc from the loop bench's own charge run at the icp and vctrl shown. The CPU minutes are of the whole command, on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - corner, wire
     - icp, vctrl (V)
     - charge_fc (fC)
     - offset before (ps)
     - offset after (ps)
     - model_error_pct before
     - model_error_pct after
     - spur_dbc
     - power_mw
     - settle_ns
     - locked
     - pfd_reset_ps
     - CPU min
   * - tt, 1
     - 7, 0.347
     - −0.001
     - −13.24
     - 0.71
     - 16.44
     - 1.95
     - −60.8
     - 0.659
     - 190.0
     - 1
     - 62.4
     - 18.9
   * - tt, 2
     - 7, 0.362
     - +0.003
     - −15.69
     - −1.49
     - 20.92
     - 3.88
     - −62.6
     - 0.674
     - 150.0
     - 1
     - 65.6
     - 15.0
   * - ss, 1
     - 12, 0.321
     - +0.053
     - −15.56
     - −2.89
     - 18.95
     - 3.00
     - −63.6
     - 0.526
     - 207.5
     - 1
     - 91.3
     - 15.9
   * - ss, 2
     - 12, 0.353
     - +0.062
     - −19.83
     - −4.42
     - 24.51
     - 4.81
     - −61.1
     - 0.542
     - 187.5
     - 1
     - 94.8
     - 15.8
   * - ff, 1
     - 5, 0.377
     - −0.027
     - −11.35
     - 2.29
     - 12.85
     - 3.84
     - −56.5
     - 0.711
     - 172.5
     - 1
     - 46.1
     - 23.0
   * - ff, 2
     - 5, 0.365
     - −0.030
     - −12.96
     - 0.69
     - 17.30
     - 2.10
     - −57.5
     - 0.722
     - 137.5
     - 1
     - 47.8
     - 19.4

At ff, wire = 2 the settling run's step collapsed under trap and its retry with gear and a 2.5 ps guard step locked (the bench's existing retry). In the model bench at tt, wire = 1 (``make model-params``, cells of commit 58b3041) charge_fc is −0.003 fC. Over icp 0 to 20 and 0.25 to 0.45 V the charge run read −0.046 to +0.075 fC at tt, ss and ff, wire = 1 and 2 (runs outside sign-off on the same cells). The pfd's four output edges cross within 0.69 to 1.48 ps where a pulse starts and 1.33 to 3.16 ps where it ends, against the 1 ps of the architecture's cell table (charge run of the model bench, tt, wire = 1, and ss and ff, wire = 2, ``signoff sim`` on the pfd with all four splitter nodes at 17 fins and dn's nmos at 4 fins, logic of commit a0a0904, schematic); charge_fc there is −0.029, +0.049 and −0.063 fC, and −0.070 to +0.049 fC over tt, ss and ff at both wire loads. Where a pulse ends each pass-gate output still lags its inverter output, and a faster up edge, which turns the up switch off, costs the charge rows (the failure note on the pfd's edge spread).

In the release run of commit 6a37170, on the present cells, the model bench's charge run read −0.029 / −0.017 fC at tt, +0.025 / +0.049 fC at ss and −0.070 / −0.063 fC at ff (wire = 1 / wire = 2), within the ±0.1 fC of the rows charge_low and charge_high, and the split loop's static offset and model_error_pct are in Results.

The pump's up and down currents over the control window, from the model bench's pump table run alone at each corner (bias and charge_pump, DC sweep, wire = 1, cells of commit 58b3041), are equal within 0.52% against 5%:

.. list-table::
   :header-rows: 1

   * - corner
     - icp
     - up at 0.18 V / mid / vdd − 0.18 V (µA)
     - dn at 0.18 V / mid / vdd − 0.18 V (µA)
     - largest up − dn (%)
   * - tt
     - 0
     - 15.56 / 15.94 / 16.23
     - 15.52 / 15.92 / 16.20
     - 0.23
   * - tt
     - 16
     - 31.12 / 31.89 / 32.47
     - 31.05 / 31.84 / 32.39
     - 0.23
   * - tt
     - 31
     - 45.70 / 46.84 / 47.67
     - 45.60 / 46.76 / 47.57
     - 0.22
   * - ss
     - 0
     - 12.29 / 12.59 / 12.81
     - 12.23 / 12.55 / 12.74
     - 0.52
   * - ss
     - 16
     - 24.57 / 25.18 / 25.61
     - 24.48 / 25.12 / 25.49
     - 0.45
   * - ss
     - 31
     - 36.08 / 36.97 / 37.61
     - 35.96 / 36.90 / 37.45
     - 0.42
   * - ff
     - 0
     - 20.42 / 20.98 / 21.41
     - 20.36 / 20.93 / 21.35
     - 0.27
   * - ff
     - 16
     - 40.84 / 41.95 / 42.81
     - 40.73 / 41.87 / 42.70
     - 0.27
   * - ff
     - 31
     - 59.98 / 61.62 / 62.87
     - 59.82 / 61.49 / 62.71
     - 0.27

vctrl window detector
---------------------

vc_window tells the logic when the locked loop's vctrl has come near an edge of the control window, 0.20 V to vdd − 0.20 V, where the pump's currents are matched, so that band tracking can step the band before vctrl leaves it. It is on whenever en is high. A ladder of 2 MΩ·rscale from vdd sets the two thresholds at 0.35 and 0.65 × vdd, which places them 33 mV inside the window at the lowest supply, 0.665 V, and further inside above it. Resistors are ideal, so the ladder adds no mismatch, and its ratio does not move with temperature.

Each threshold has a two-stage comparator. Near 0.25 V a pmos pair compares vctrl with the low tap, near 0.45 V an nmos pair compares it with the high tap. Each input device is two stacked 64-fin devices, and each mirror two stacked 64-fin rvt devices, which stay saturated at 105 °C. vctrl drives the input device on the diode side of the mirror, so the first stage's output swing reaches vctrl only through the tail node. The second stage is two stacked 32-fin rvt devices at the mirror's current density into a quarter-unit source of four stacked 4-fin devices, so the first stage switches at the diode's own voltage, and two inverters (one on the high side) drive the outputs. A 1.2 MΩ·rscale resistor into a 4-fin rvt diode sets the unit current, 0.31 µA at ss and more at tt and ff, which feeds both tails and both second stages. While en is low the ladder and the bias are cut off and both outputs are held at 0.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V ±5%
   * - en
     - in
     - the enable of indaq_pll; low turns the ladder and bias off and holds vc_low and vc_high at 0
   * - vctrl
     - in
     - the loop filter's control node; gates only
   * - vc_low
     - out
     - 1 while vctrl is below the low threshold, full-swing logic level for indaq_ctrl, which synchronises it on ref_clk
   * - vc_high
     - out
     - 1 while vctrl is above the high threshold, as vc_low

The window bench (bench/window.py) sweeps vctrl by dc from 40 mV below the low tap to 40 mV above the high tap and back, in steps of 1 mV, for the nominal cell and for 30 fixed mismatch seeds, each a copy of the cell with its own draw of delvtrand (18 mV/√(nfin × nf) on every FinFET, indaq/mismatch.py). A threshold is the vctrl at which its output crosses vdd/2, interpolated between the two points about it; an output flips within one step, so a threshold is read within 0.5 mV. The lowest and highest figures under mismatch are the worst seed or the seeds' mean ∓ 3 sample deviations, whichever lies further out. The kick runs ramp vctrl through each threshold in each direction with a 0.5 µA current source behind R, C1 and C2 of loop_filter at the corner's rscale and cscale, beside a second copy of R, C1 and C2 without the cell, and take the largest difference of the two vctrl nodes from its trend over the 20 ns before to 100 ns after the output switches; a kit INVx1 on each output stands for the synchroniser's input. The margin of the rows, 10 mV, takes the 1.4 to 3.5 mV that each reset pulse puts on C2 and the ripple at the reference, with room for the drift between two readings. The band step to clear is 150 mV (BAND_STEP_MV in bench/window.py) until the ring table's measured step replaces it; the architecture's budget gives about 80 mV at ss, and the seam between band 15 and band 16 at ff about 120 to 150 mV.

Every figure below is from ``signoff sim signoff/indaq.toml window --corner C`` at commit 69acb91, schematic. The thresholds are dc figures and are the same at wire = 1 and wire = 2; the kick is given as wire = 1 / wire = 2.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 0.70 V
     - ss, 0.665 V
     - ff, 0.735 V
   * - low threshold, nominal (V)
     - 0.2445
     - 0.2325
     - 0.2565
   * - low threshold under mismatch, lowest / highest (V)
     - 0.2376 / 0.2549
     - 0.2252 / 0.2419
     - 0.2497 / 0.2669
   * - low threshold's sigma over the seeds (mV)
     - 2.88
     - 2.79
     - 2.86
   * - high threshold, nominal (V)
     - 0.4546
     - 0.4325
     - 0.4775
   * - high threshold under mismatch, lowest / highest (V)
     - 0.4405 / 0.4679
     - 0.4179 / 0.4463
     - 0.4631 / 0.4908
   * - high threshold's sigma over the seeds (mV)
     - 4.58
     - 4.72
     - 4.62
   * - inside the window, low / high (mV; rows window_low and window_high, at least 10)
     - 37.61 / 32.06
     - 25.19 / 18.73
     - 49.73 / 44.17
   * - gap, highest low to lowest high threshold (mV)
     - 185.6
     - 176.0
     - 196.2
   * - gap beyond the 150 mV band step (mV; row window_gap, at least 0)
     - 35.61
     - 25.99
     - 46.24
   * - hysteresis, largest over the seeds (mV)
     - 0.0012
     - 0.0004
     - 0.0006
   * - kick on vctrl (mV; row window_kick, at most 0.2)
     - 0.0020 / 0.0020
     - 0.0026 / 0.0026
     - 0.0029 / 0.0030
   * - supply current at vctrl = vdd/2, nominal (µA)
     - 2.11
     - 1.82
     - 2.78
   * - supply current, largest over the sweep, nominal (µA)
     - 9.71
     - 5.81
     - 6.96
   * - bench CPU minutes, wire = 1 / wire = 2
     - 2.15 / 2.26
     - 1.67 / 1.60
     - 2.14 / 2.22

The largest supply current flows while vctrl sits on a threshold, where the second stage's output is near mid-rail and the inverter behind it conducts; in the window's middle the cell draws about 2 µA. The kick is under 2% of the 0.2 mV allowed. The high threshold lies furthest out at ss, 18.7 mV inside the window's upper edge, where its sigma is 4.7 mV. At ff two kick runs stalled at a largest step of 20 ps and ran to their end at 13 ps (the failure note on the kick run). The bench takes 1.6 to 2.3 CPU minutes a run, mostly in the operating points and the gmin stepping about each output's flip in the dc sweeps, against the aim of 2. The cell's design failures are in the failure notes on the systematic offset and on the second stage's mismatch. At two crossings of the specification's ranges, run once outside CI at wire = 1 (``signoff sim signoff/indaq.toml window --corner ss --at temp=0`` and ``--corner ff --at temp=105 --at vdd=0.665``, commit 3a51812), the thresholds lie 25.45 / 19.88 mV inside the window at ss, 0 °C and 24.76 / 19.09 mV at ff, 105 °C, 0.665 V (low / high), 175.3 and 176.5 mV apart, with kicks of 0.0019 and 0.0043 mV; the lowest supply sets the margins at every process and temperature run, since the taps follow vdd.

In the split loop bench's transistor runs (``signoff sim signoff/indaq.toml loop --corner tt --at wire=1``, at commit 71f55b2) vc_window is one more cell of indaq_pll, 654 devices against 607, and the loop locks with the same settling run as in the clean-clone CI run of commit 036611a (phase_offset_ps 0.5784, settle_ns 177.5, model_error_pct 2.47). power_mw rose from 0.8678 to 0.8693 mW, the cell's 2.1 µA at 0.70 V, and spur_dbc moved from −61.67 to −62.02 dBc; the transistor runs' vctrl difference was 0.3966 mV against 0.4031, and their phase errors ended 3.113 ps apart against 3.096. The bench took 9.6 CPU minutes. The model bench at tt, wire = 1 (``signoff sim signoff/indaq.toml model --corner tt``, commit 3a51812), which now carries the cell in its netlist, gave the same bandwidth, phase margin, jitter, cold start and charge figures as that CI run, in 3.12 CPU minutes. The other corners and wire = 2 of the loop and model benches were not run with the cell.

Whole transistor loop
---------------------

``make loop-full`` runs the whole transistor deck at one corner: the ring is measured to preset the band, vctrl and icp (aimed at a 13.5 MHz crossover from the gain at the lock point), every cell runs from zero, the loop closes 112 reference cycles after en, once the pump's replica loop has settled, with fb 100 ps late, and it runs 150 reference cycles more at a largest step of 2.5 ps. The runs below are of the cells of commit 58b3041, the repaired pfd and pump with ring_vco before its V-to-I mirrors became 1:2, at wire = 1, on the schematic; the V-to-I change that followed (commit 6b777bf) moves every band by under 0.5% and has not been run in this deck, and neither has wire = 2. model_error_pct compares each run with the model from the same state (``make loop-full-agreement``), with a parameter file that the model bench of commit 036611a made at the same corner on the same cells.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - make loop-full, wire = 1
     - tt
     - ss
     - ff
   * - locked (1 = yes)
     - 1
     - 1
     - 1
   * - settle_ns
     - 180
     - 257.5
     - 135
   * - phase_offset_ps
     - −0.71
     - −4.16
     - +0.51
   * - spur_dbc
     - −60.69
     - −64.76
     - −56.48
   * - power_mw
     - 0.652
     - 0.521
     - 0.704
   * - model_error_pct
     - 4.15
     - 7.69
     - 4.57
   * - time_steps (711 devices)
     - 267,031
     - 267,037
     - 267,037
   * - cpu_min
     - 122
     - 116
     - 126

.. image:: lock_full_tt.png

Before the repair (cells of commit bbdc759, wire = 1) the same runs locked with fb −13.3, −16.9 and −11.1 ps from ref at tt, ss and ff, and the model, which then had no term for that offset, missed them by 17.8, 23.4 and 16.3%. The three runs above ran side by side, with other runs on the machine.

Logic implementation
--------------------

The flow bench (flow/run.py, also ``make flow``) takes indaq_ctrl through the kit's stock OpenROAD flow on asap7 to the routed final report: synthesis at the slow Liberty, then placement, clock trees, repair and routing timed at the slow and fast Liberty together (flow/config.mk: CORNERS = slow fast, 35% core utilisation, 10 ps setup and hold margins in repair). flow/constraint.sdc times ref_clk at 2.5 ns and clk and clkq at 0.33 ns with a 5% derate, 50 and 15 ps of setup uncertainty and 10 ps of hold uncertainty; each ring counter's upper bits and clk_watch's upper Gray bits run on generated clocks of half the rate at the kit buffers of clk_cell, with the uncertainty of their masters. ref_clk is asynchronous to the ring clocks, and clk_watch's reset has a false path to its stopped half-rate clock (the failure note on the ring-clock counters gives the reason). The figures below are from the flow bench in the release run of commit 6a37170 (routed, with extracted parasitics, no corner of the transistor kit bearing on them).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Clock (ps)
     - setup, slow
     - hold, slow
     - setup, fast
     - hold, fast
   * - ref_clk
     - 460.0
     - 47.2
     - 1551.1
     - 15.1
   * - clk
     - 34.1
     - 44.2
     - 185.8
     - 13.8
   * - clkq
     - 101.1
     - 51.6
     - 219.4
     - 17.9
   * - clk_r_half
     - 31.9
     - 101.8
     - 362.0
     - 40.2
   * - clk_f_half
     - 18.5
     - 61.0
     - 357.1
     - 21.8
   * - clkq_r_half
     - 25.8
     - 102.5
     - 357.6
     - 41.0
   * - clkq_f_half
     - 28.1
     - 103.2
     - 356.7
     - 40.8
   * - watch_half
     - 317.6
     - 58.2
     - 497.2
     - 16.9

The worst setup slack, 18.5 ps, is in the falling-clk ring counter's upper bits at the slow Liberty; the worst hold slack, 13.8 ps, is on clk at the fast Liberty; the reset's recovery and removal checks (the asynchronous path group) are not the worst at either corner. The detailed router leaves no violation. The placed cells take 532.2 µm². The flow bench took 13.6 CPU minutes on three cores in that run, against the architecture's budget of 20 a run. Band tracking and the corrected gain count took the logic from 2,931 to 3,341 cells (``make rtl``, Yosys at the typical Liberty, 414.6 to 471.0 µm²) and the worst setup slack from 26.5 to 18.5 ps (clean-clone CI runs of commits 036611a and 4084ba1).

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Part at tt
     - mW
     - Run
   * - analog blocks, monitor running
     - 0.869
     - power_mw of the loop bench, tt, wire = 1, schematic, in the release run of commit 6a37170 (0.887 at wire = 2), with vc_window
   * - indaq_ctrl
     - 0.696
     - flow estimate: the flow bench's routed netlist and parasitics at the typical Liberty, vectorless, in the same run
   * - total
     - 1.565
     - the sum of the two rows above, against the specification's 13 mW

The logic's estimate takes every clock at its constrained period, clk and clkq at 3 GHz, and the flow's default switching activity, so it overstates the locked logic, whose ring counters stand still after calibration and whose clk runs at 1.2 to 1.6 GHz. The analog row rose from 0.659 mW when ring_vco's V-to-I branch was made four times wider for its noise (commit 6b777bf); a change to a cell in the loop changes it, and the total with it.

Crossings
---------

Each block's shortest bench (ring, model and quad) was run once outside CI at the crossings of the specification's ranges: slow process at 0 °C, fast process at 105 °C and 0.665 V, the passives at 0.8 with slow transistors and at 1.2 with fast ones, and two crossings that combine them (``make crossings``, wire = 1). The crossings reference (doc/crossings.rst) gives every figure with its run. Two benches stopped at ss and 0 °C and were mended there (the model bench's pump table and the quad bench's stop time); that crossing is kept as rows of the project's own configuration, at ss with temp = 0, for the bandwidth, phase margin, cold start, quadrature and duty. At ss, 0 °C with the passives at 0.8 the lowest bandwidth was 13.47 MHz against at least 15 (design review, finding 20); with the gain step on the half window it is 15.45 MHz at wire = 1 and 15.33 MHz at wire = 2 (finding 26), and with the lower half's count corrected by the predicted lock point 19.75 and 19.88 MHz, the highest 24.78 and 25.64 MHz (``signoff sim`` at commit a0a0904, schematic); that crossing is kept as own rows for the bandwidth and phase margin. At the fast, hot, low-supply crossings the jitter estimate was 4.14 and 4.19 ps in that first run, over the stretch row's 4 ps, at the 400 MHz mid-window lock point alone and before the V-to-I's mirrors became 1:2. The crossings ran again on the design of the clean-clone CI run of commit 4084ba1, with the monitor bench as well: every row is met at every crossing, the jitter estimate is 2.543 to 3.276 ps over the lock points in use, the bandwidth 19.75 to 27.74 MHz, the quadrature error at most 0.9465° and the monitor at most 1.292° (the crossings reference).

Limitations
-----------

The logic's band tracking holds the control window in the model's drift case at 3.94 °C/µs, and the IP is stated for half that rate (Band tracking above). Right after a relock, as after a cold start, vctrl on C2 falls below 0.20 V inside the acquisition's pump pulses while C1 stays inside the window, because the loop closes at whatever phase fb has. A tracking step opens the loop for 3 to 7 counts of 77 reference cycles, and clk then runs off target by up to about one band step; a system that cannot take this during traffic clears TRACK.enable. The seam between band 15 and band 16 steps −11.5% at ss and +9.6% at ff at mid control, beyond the 8% budget for adjacent codes; the band search and the tracking rule cover it (Band seam above).

Three of the architecture's own budgets are missed, each after three recorded attempts, while the rows that they serve hold. quad_monitor's filter settles to a quarter LSB in up to 45.6 ns, within mon_seq's 60 ns but against the budget's 25 ns, and ripples by up to 0.24 LSB at ff against 0.1 (Quadrature monitor above). The ring's gain at the lock point is 0.90 to 1.12 of the gain that the corrected gain count stands for, against ±8% (Loop model above). The pfd's four output edges cross up to 1.48 ps apart where a pulse starts and 3.16 ps where it ends, against 1 ps (Static phase offset above). The free ring's phase noise is above the architecture's ring budget, although the jitter rows hold (Noise above). The window bench takes 1.7 to 2.4 CPU minutes a run, over the 2 that the ring bench is given; the architecture sets no budget for it.

The whole transistor loop (``make loop-full``) was last run on the cells of commit 58b3041; the V-to-I change, the pfd's edge alignment and vc_window came after it and have not been run in it. ``signoff/pending`` lists every open item with its reason.

Design review
=============

The plan was reviewed before any design work by reading and arithmetic only. Each finding below gives the case that fails, its severity, the change made to the plan, and the test or run that covers it. Where the cover is not built yet, the entry names the row of ``signoff/pending`` that will hold it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A binary search at mid control voltage can keep a band whose centre lies a whole step below the target. At ss the loop would then need vctrl near 0.49 V, outside the window and the pump's matched range. The end bands are never counted.
     - high
     - After the 5-bit search the logic counts the neighbouring band and keeps the count nearer 256; cal_fail is raised when the kept count is more than 6% off.
     - logic bench, lowest and highest band cases (``logic_bench``); model row ``cold_start`` at 300 and 400 MHz; ``make band-cover``, the RTL search on the ring tables over 4.8 to 6.4 GHz with the count error, across the seam between band 15 and band 16 (datasheet, Band seam)
   * - 2
     - A ring span set from the capacitor spread alone misses the kit's own corner spread of 0.7 to 1.5 times. Band 0 at ff would start near 5.4 GHz and band 15 at ss would stop near 5.4 to 6.3 GHz.
     - high
     - The ring spans about 2.9 to 11 GHz at tt, sized from ss and ff runs; band[4] doubles the current range and band[3:0] switch capacitors over 2:1.
     - ring bench rows ``ring_low`` and ``ring_high`` at every corner and wire load
   * - 3
     - With a 10.3% top step and a 0.265 V control window at ss, adjacent bands overlap by only 3.6 to 4.5%.
     - high
     - Adjacent codes are at most 8% apart and each band spans at least 16% over the window at ss with cscale 1.2.
     - ring bench row ``band_overlap``
   * - 4
     - Counting clk periods between 0.4 and 0.6 of vdd gives about 17 counts at ss, so a ±2 count error is ±12% of gain and the bandwidth falls to 14.1 MHz.
     - high
     - Ring periods are counted on clk, clkq and both complements over 64-cycle windows at 0.3 and 0.7 of vdd, about 160 counts at ss; cal_fail below a floor.
     - model rows ``bandwidth_low`` and ``bandwidth_high`` and the logic bench's failing-calibration case
   * - 5
     - A 20 MHz crossover gives a closed-loop −3 dB bandwidth of 32 to 35 MHz once the PFD's sampling is included, above the 30 MHz limit.
     - high
     - Bandwidth is defined as the −3 dB point of the sampled closed-loop phase transfer. The crossover is set to 13.5 MHz with C1/C2 = 40, icp has 5 bits, and the bias makes R·Icp follow vdd alone.
     - model rows ``bandwidth_low``, ``bandwidth_high``, ``phase_margin``; the crossover aim was later raised to 16.9 MHz, because the ring gain's spread over the control window is wider than this budget assumed (the failure note ring_vco gain near the window floor)
   * - 6
     - A lock detector that tolerates ±3/64 stays asserted while a loop 1.2% slow slips a clk cycle every 21 reference cycles. With the reference stopped every lock register stops too, and vctrl falls to 0 within about 30 ns.
     - high
     - Lock is held on a running clk-to-reference count difference and drops at ±2. A watchdog in the clk domain opens the loop when the reference stops, and the ring's V-to-I floor keeps it above 2 GHz.
     - logic bench cases for a step beyond the band's reach and a stopped reference
   * - 7
     - Each PFD reset pulse puts 1.4 to 3.5 mV on C2, so a lock criterion that reads the span of vctrl fails a loop that is locked.
     - high
     - vctrl is sampled once a reference cycle just before the reference edge, and its drift over 16 samples must stay under 1 mV; runs last 150 cycles from a preset within 20 mV.
     - unit test of the lock criterion on a settled ramp with a spike every cycle (``tests/test_measure.py``); row ``lock_tt``
   * - 8
     - The XOR average is 0.5 + 2δ + (Dq − Di), so clk at 50.5% and clkq at 49.5% duty reads as 1.8° of quadrature error.
     - medium
     - The monitor reports the rising-edge error corrected by the clk and clkq duty codes. Its bench references rising edges and has a 51% duty case; the self-test adds clk alone at mid-scale.
     - monitor bench row ``monitor``, every corner and wire load
   * - 9
     - Reading quadrature through an XOR and an XNOR adds their different delays, −1.0° at tt and about −1.25° at ss, 1.6° with quantisation.
     - high
     - Every reading passes through one XOR gate, with clkq or its matched complement selected at the input.
     - monitor row at ss, both wire loads
   * - 10
     - The benches as first planned need about 66 minutes of CI against an aim of 30, and a monitor run with 64-cycle settling takes hours.
     - high
     - The monitor's filter settles in 25 ns (missed: it settles in up to 45.6 ns at ss, mon_seq gives it 24 reference cycles, and the budget stands in ``signoff/pending`` as ``monitor_filter_budget``); the monitor bench runs five skews, one duty case and three seeds; the loop mode reuses its own block data; the first loop run records its devices, steps and minutes, and the split run of the specification is used past 30 minutes a corner.
     - CI wall time and the loop run's ``devices``, ``time_steps`` and ``cpu_min`` figures at each landing

A further fix came from checking the revised plan. Moving the precharge tap from 0.3 to 0.7 of vdd is a 0.28 V step on about 5 pF, which a high-impedance ladder cannot settle in the 8 reference cycles allowed. The tap's source resistance is budgeted at about 500 Ω, and the sequence returns vctrl to 0.5 of vdd before the loop closes.

Second review
-------------

A second reading of the plan raised three more cases. Each was checked with the shortest run that shows it, or against the part that carries it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The band is chosen once, at calibration. When temperature and supply then move together, the ring drifts by 9 to 11% at ss and the band kept at 0 °C and 0.665 V needs vctrl near 0.13 V at 105 °C and 0.735 V to stay at 6.4 GHz, outside the 0.20 V lower edge of the window. No single move of temperature or supply fails at the three targets run, but the worst placement of the target in a band fails a supply move alone at ss.
     - high
     - Growing every band to cover the drift needs Kvco/f near 1.0 per volt, against 0.6 now, so the logic tracks the band while locked: it reads a window detector every 1024 reference cycles and, after two readings in a row beyond a threshold, counts the present band and then the next codes in the wanted direction at mid control, keeps the first that is beyond the present band in frequency, and relocks with its gain step (the datasheet's Band tracking). Finding 18 sets the thresholds.
     - the logic bench's drift case (``logic_bench``) and the ideal-clock bench's seam cases (``make rtl``); the window bench's rows (finding 18); the ring drift study with tracking (``make ring-drift``, results in the ring drift note)
   * - 12
     - The gain count over 64 reference cycles measures Kvco/fref, so the same count, and the same icp, is chosen at 300 and 400 MHz although Kvco is a third higher at 400 MHz. A crossover set for 350 MHz falls to 11.6 MHz at 300 MHz, and with the count and step errors the sampled bandwidth reaches about 14 MHz, under the 15 MHz limit.
     - high
     - The logic holds a reference-frequency setting, fref_code, written before calibration, and scales icp by 1/fref. The bandwidth rows are computed from the icp codes that the logic chooses at 300 and 400 MHz, never from a Kvco given in GHz/V.
     - model rows ``bandwidth_low`` and ``bandwidth_high`` and the logic's gain step
   * - 13
     - With clk on input A and clkq on input B, the first reading is skew + tB − tA, and the second, with clkq's complement on B, is T/2 − skew + tA − tB. Half their difference keeps the whole input-to-input delay of the gate, so 3 ps between the inputs reads 1.7° at 1.6 GHz, above the 1.5° limit.
     - high
     - Fixed in the first-cut quad_monitor: its second quadrature reading puts clkq on input A and clk's complement on input B (sel = 011), so input A starts and input B ends the pulse in both readings and the gate delays cancel.
     - monitor bench row ``monitor``, every corner and wire load

Review of the revision after the first loop
-------------------------------------------

The revision moved the closed loop in CI to the split run of the specification, added the reference-frequency setting, planned band tracking while locked and set a CI budget. A reviewer with no part in it read it against the specification, the limits and the first loop's measured figures, by arithmetic only. Its five findings are numbered on from the second review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A logic-bench case that expects the icp codes at 300 and 400 MHz in the ratio 4:3 fails correct logic. The pump current is (16 + icp) µA, so codes in that ratio give currents in a ratio of 1.05 to 1.19, never 1.33. Logic written to pass the case sets the 300 MHz current 11 to 21% low, and the bandwidth falls to 12.6 to 14.2 MHz, under the lower limit.
     - high
     - The calibration case at 300 and 400 MHz checks R·(16 + icp) µA·Kvco, with Kvco from the model's ring, against the bandwidth budget at each reference, never a ratio of codes.
     - logic bench, calibration case at 300 and 400 MHz; model rows ``bandwidth_low`` and ``bandwidth_high``
   * - 15
     - Ten transistor cycles started from a behavioural preset test the preset's fit, not the loop. A fit error of 0.08% in the ring frequency, 1.3 mV of vctrl, drifts fb by 20 ps over the ten cycles. At 0.3% a correct loop ends with vctrl below its start after a late fb, and a loop with up and dn swapped can pass.
     - high
     - Two ten-cycle transistor runs start from one preset, one with fb 20 ps late and one 20 ps early. The late run must end with vctrl above the early run's, the phase errors of both must converge, and both must count 16 ring periods in every reference cycle.
     - rows ``lock_tt`` and ``lock`` from the split loop; the bench on stand-ins with the pump reversed must read unlocked (unit test), and ``make loop-polarity`` swaps up and dn in a copy of the transistor design, which reads locked = 0
   * - 16
     - Closing the loop only after the pump's replica has settled adds 96 reference cycles at ss, 615 ns in all. With bias, pump, filter and pfd as transistors the settling run nears 30 minutes, and the plan's own bench times with the planted faults come to about 47 minutes of CI on 8 cores.
     - high
     - A short pump run presets the pump's bias node and C1, and the settling run closes in the second reference cycle. The CI budget is set from timed runs; the model bench is held to 5 minutes because the pump fault reruns it at all six corner and wire settings.
     - the split runs' ``cpu_min`` figures and CI's wall time at each landing; 9.51 to 12.8 CPU minutes a run against 15 in the release run of commit 6a37170 (doc/ci.rst)
   * - 17
     - With three reference settings, a 325 MHz reference is 25 MHz from the nearest one, so R·Icp·Kvco ends 8.3% high or 7.1% low. The bandwidth budget of 15.9 to 28 MHz becomes 14.8 to 30.3 MHz, outside the row, and CI, which runs only at the settings, never sees it.
     - medium
     - fref_code sets the reference in 5 MHz steps, which leaves R·Icp·Kvco within 0.9%. The model's bandwidth rows run at 300, 325, 350, 375 and 400 MHz.
     - model rows ``bandwidth_low`` and ``bandwidth_high`` at the five references
   * - 18
     - Band tracking as the revision planned it, with thresholds at 0.3 and 0.7 of vdd, trips on the window's edges at ss: 0.1995 and 0.4655 V at 0.665 V. A 3σ comparator offset of 38 mV puts the low trip at 0.16 V, below the pump's matched range. Neither the monitor's ladder nor the filter's taps gives a threshold while locked.
     - medium
     - vc_window: a ladder at 0.35 and 0.65 × vdd, always on while en is high, and two comparators with vctrl on the diode side of their mirrors. Under 30 mismatch seeds the thresholds lie 18.7 mV or more inside the window beyond their 3σ spread, 176 mV or more apart against a band step of 150 mV, and disturb vctrl by under 3 µV (the datasheet's vctrl window detector). The logic's band tracking reads both outputs (finding 11).
     - own rows ``window_low``, ``window_high``, ``window_gap`` and ``window_kick`` (window bench, every corner and wire load); the logic bench's drift case with the model's detector; the ring drift study, rerun with the tracking rule, and ``make band-cover`` give the largest band step in use at each corner (ring drift note; datasheet, Band seam)

Findings from the quadrature, monitor and noise benches
-------------------------------------------------------

The benches built after the revision found four more faults in the plan. They were found by running the benches, not by an independent review, and each is checked against the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The ring's V-to-I adds about 71 nV/√Hz of white noise referred to vctrl at tt, which a Kvco of 4.9 GHz/V turns into 80% of the jitter. The free ring's L(1 MHz) is −70.5 dBc/Hz at 6.4 GHz, about 8 dB above the ring budget of −80 dBc/Hz at 5.6 GHz; the stages alone meet it. Jitter is 3.1 to 3.7 ps at the corners against 5, and 4.14 and 4.19 ps at the fast, hot, low-supply crossings against the stretch row's 4.
     - medium
     - The V-to-I branch is four times wider at a quarter of the resistance and reaches the ring through 1:2 mirrors instead of 1:8, which halves its noise current at the ring with the bands unchanged within 0.5%; the free ring's L(1 MHz) moved from −70.1 to −74.6 dBc/Hz at tt (the failure note on the jitter at the window's floor).
     - model rows ``jitter`` and ``jitter_stretch``; the crossings record
   * - 20
     - The gain count measures the ring's secant from 0.3 to 0.7 × vdd. At ss, 0 °C with the passives at 0.8, band 14 at 400 MHz locks at 0.212 V, where the gain is 0.59 of the secant, and the bandwidth falls to 13.47 MHz against at least 15; the plan allows ±8% for the gain at the lock point.
     - high
     - Made under finding 26: the gain is counted on the half window that holds the lock point.
     - finding 26
   * - 21
     - The monitor's XOR gate delays an edge of one input by 0.5 to 1.4 ps more or less as the time since the other input's last edge changes, so the difference of the two quadrature readings grows 5.4% faster than the skew and the first cut read 1.72° off at tt with a mismatch seed.
     - medium
     - 3-fin second-level selectors and 4-fin complement inverters took the gain error to 4.1% at tt, but it was 7 to 9% at ss. The cause was R1 on the gate's output, whose current follows the filter's ripple and so the skew; a two-inverter buffer now drives the filter, and the gain error is 0.3 to 0.9% at tt, ss and ff (the failure note on the monitor's third attempt).
     - monitor row (monitor bench, every corner and wire load)
   * - 22
     - The monitor budget of finding 10 counted the filter's settling but not the successive approximation. A reading takes 47 reference cycles, a case four readings and the bench twelve cases, about 4.7 µs at 1.6 GHz on transistors and about 80 CPU minutes a run against 5.
     - high
     - The monitor bench is split at the buffer's output: four clock periods of the whole monitor at each selection, then filter, ladder and comparator under mon_seq with the buffer as a source. It runs in CI within the 5 CPU minutes a run.
     - monitor row; the monitor bench's ``cpu_min`` in each CI run (doc/ci.rst)
   * - 23
     - Under mismatch the monitor's clk-alone and clkq-alone readings pass through different 1-fin first-level tristates, whose rise and fall delays differ by up to 2 codes at equal duty, which the quadrature formula doubles: 2.69° at ss with seed 2.
     - high
     - 4-fin first-level tristates and select inverters, 12-fin complement inverters and an 8-fin comparator latch; the duty-leg term falls from 0.93° to 0.16° at ss, and the monitor reads within 0.86 to 0.97° at every corner and wire load. The input load on clk and clkq rises to 2.3 to 2.5 fF, which moves their edges by 0.23 ps through clk_buf with 100 fF, and follows sel by under 0.01 ps.
     - monitor row; quad bench (the monitor as load)

Review of the calibrated loop, the noise budget and the logic's flow
--------------------------------------------------------------------

A later review read the netlists, benches, logic and noise budget against the specification, and measured the pfd and pump alone at tt. Its findings are numbered 24 to 28; the one on the ring-clock counters was first seen in the logic's flow run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The split loop locks with fb 11 to 21 ps early at tt, ss and ff. With ref and fb in phase the pfd and pump put about +0.34 fC a reference cycle into vctrl at tt: the pfd's four outputs come from equal inverters into loads of 24 to 52 fins, so the dn switch is on about 6 ps less than the up switch, and with aligned drive the switched source nodes still leave most of the charge. Leakage onto vctrl is far too small to explain it. The model has no such term, so model_error_pct reaches 24.5% at ss, wire = 2, against 20, and the ±20 ps transistor runs start about ref rather than about the lock point.
     - high
     - Each pfd output has a driver sized to its load in the pump and the splitter nodes are evenly loaded; a pmos gate on each dn source node matches its switching charge with the up side's (the failure note on the static phase offset). The charge run reads the net charge a cycle at zero phase error at every corner and wire load; the model's pump carries it as a measured term, and the transistor runs start ±20 ps about the settling run's lock point. All four splitter nodes now carry 17 fins and dn's driver ends its pulse with up's; the four edges cross up to 1.48 ps apart where a pulse starts and 3.16 ps where it ends, against the 1 ps asked (``pfd_edge_spread``, the failure note on the pfd's edge spread).
     - own rows ``charge_low`` and ``charge_high`` (model bench, ±0.1 fC); model row ``model_agreement``; loop row ``lock``
   * - 25
     - The noise budget ran at one operating point only, the 400 MHz lock point of the band nearest mid-window, and at 300 MHz it stopped on its own check, since the band's top of 150 MHz equals fref/2. The V-to-I sets about 80% of the jitter and its noise referred to vctrl grows towards the window's floor, where the bandwidth is also lowest, so mid-window is the mildest case; the fast, hot, low-supply crossings already read 4.14 and 4.19 ps.
     - high
     - The budget runs at the lowest, middle and highest lock points in use at 300 and at 400 MHz, integrates to 150 MHz or to just under fref/2 and says which, and gives the worst as jitter_ps with its reference, band and vctrl.
     - model rows ``jitter`` and ``jitter_stretch`` at every corner and wire load; unit tests of the band, the choice of lock points and the worst
   * - 26
     - The pump current was set from the ring's secant gain over the whole control window, 0.3 to 0.7 × vdd, which is far from the gain where the loop locks. At ss, 0 °C with the passives at 0.8, band 14 at 400 MHz locks at 0.212 V, where the gain is 0.59 of the secant, and the bandwidth falls to 13.47 MHz against at least 15 (finding 20). At the three corners the bandwidth's margins were 5.6% at the low end and 2.5% at the high end.
     - high
     - The gain step counts at 0.5 × vdd and at 0.3 or 0.7 × vdd, on the half that holds the lock point, chosen from the band search's own count at mid control, and sets icp from twice the difference; calibration keeps its length (the failure note on the secant gain). In the clean-clone CI run of commit 036611a the model bench gives a lowest bandwidth of 15.97 MHz at that crossing and 16.78 to 27.76 MHz at tt, ss and ff, wires 1 and 2, against 15.84 to 29.25 MHz before. The gain at the lock point was still 0.70 to 1.28 of the half window's secant there, outside the plan's ±8%, so the crossover aim moved to 16.3 MHz. The logic now corrects the lower half's count by the predicted lock point, d + d/4 − (mid count − 1024): the gain at the lock point is 0.90 to 1.12 of the gain behind icp, and the model bench gives 19.75 to 25.76 MHz at tt, ss and ff, wires 1 and 2, and at both cold crossings (``signoff sim`` at commit a0a0904). No correction from the two counts reaches ±8%, so the budget stays pending (``calibration_gain_budget``, the failure note on the secant gain).
     - model rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` at every corner and wire load; own rows ``crossing_cold_small_passives_bandwidth_low``, ``_bandwidth_high`` and ``_phase_margin`` at ss, 0 °C with the passives at 0.8; logic bench ``bandwidth`` case on both halves at 300 and 400 MHz; ``tests/test_model_icp_rtl.py`` holds the gain step and gain_corr to model/calibration.py
   * - 27
     - Each ring-clock counter was a 10-bit binary counter behind the kit's only flip-flop with an asynchronous reset, about 100 ps from clock to output, which leaves about 170 ps of the 0.33 ns counter clock for its increment and saturation compare; they took more, and setup missed by 0.35 ns at the slow Liberty. A segmented counter met timing but settled four clk edges later, so the drain grew from three to six reference cycles and calibration by 24, past the lock time (1.53 µs at tt).
     - high
     - Each counter's lowest bit is a toggle stage on the counted edge, gated by the window there; its falling edge clocks the upper bits and the saturation flag at half rate through a kit buffer that carries a generated clock. The count is exact and settles in the same clk period as before, so the three-cycle drain and calibration keep their length. clk_watch steps the upper bits of its Gray count of clk periods on a toggle stage of its own, and the watchdog counts in a 4-bit Gray code above a prescale bit, with its next code taken a period ahead (the failure note on the ring-clock counters).
     - flow rows ``setup_slack``, ``hold_slack`` and ``route_violations`` (flow bench in CI); model row ``lock_time``; tests/test_rtl_counters.py
   * - 28
     - The stage noise summed every device's flicker into one density before taking the impulse sensitivity's mean, so the pull-up's part, seen on the rising edge, and the pull-down's, seen on the falling edge, cancelled in it, and the stages' flicker read 0.03 ps.
     - low
     - Each device's flicker in the stage is upconverted through the sensitivity's mean on its own and the devices add as powers.
     - the stage flicker line of the jitter by source (phase noise reference); a unit test with two sources of opposite sign that must not cancel

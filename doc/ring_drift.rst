Ring band drift after calibration
=================================

The logic keeps the band whose frequency at vctrl = 0.5 × vdd is nearest the target and does not search again while the loop is locked. This check keeps that band, moves temperature and supply to another extreme, and finds the vctrl at which the ring reaches the target again. The loop needs that vctrl inside the window of 0.20 V to vdd − 0.20 V, where the pump currents are matched.

The result: at tt and ss the kept band can lose the target's window when temperature and supply move together after calibration. For the three targets checked no single move of temperature or supply leaves the window, but both together do; with the worst placement of a target in its band, a supply move alone also leaves it at ss. The proposed fix is band tracking while locked, described at the end.

Method
------

``scripts/ring_drift.py`` simulates the schematic netlists of ring_vco with quad_div as its load, with the start-up of the ring bench: uic, en rising at 0.1 ns, trap, a maximum step of 2.5 ps or a sixtieth of the period, whichever is smaller.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Setting
   * - processes
     - tt, ss, ff with rscale = cscale = 1.0, 1.2, 0.8
   * - extremes
     - 0 °C and 105 °C, each at 0.665 V and 0.735 V
   * - pass 1
     - all 32 bands at vctrl = 0.5 × vdd, every period from 0.7 to 3.2 ns counted; the band nearest each target is kept
   * - pass 2
     - every band kept in pass 1, at every extreme, at vctrl = 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50 V, 0.5 × vdd, vdd − 0.20 V and vdd − 0.15 V, as one staircase; at each level every period counted over five periods at 0.7 times the band's pass-1 frequency, after 0.35 ns
   * - targets
     - 4.8, 5.6 and 6.4 GHz
   * - check
     - the band kept at one extreme, at each of the three others: vctrl for the target by linear interpolation, margin to the nearer window edge (negative outside)
   * - envelope
     - the same check for the worst target in 4.8 to 6.4 GHz that each measured band can be kept for: half the gap to the nearest band above or below, plus the count error of 4 in 256
   * - growth
     - the share by which the band's frequency at the window edge would have to move to reach the target
   * - wire
     - 1 and 2

The run fails when ngspice stops early, when a level has fewer than four edges, or when its periods differ by more than 2%. Below 0.15 V and above vdd − 0.15 V the curve is extended along its end segment; these vctrl values are marked with an asterisk, and their margins are optimistic, since the curve flattens towards the current floor.

Command, from the repository root, with a run folder that holds a ``.spiceinit`` of ``set num_threads=1`` and the bsimcmg osdi line::

   python3 scripts/ring_drift.py --wire 1 --work RUNDIR > RUNDIR/drift_w1.txt
   python3 scripts/ring_drift.py --tables RUNDIR/drift_w1.txt

The first line prints the measured tables as ``#`` lines and the check; the second checks printed tables again without simulating. The run with wire = 1 took 18 minutes with two ngspice processes of one thread each.

Drift of the ring
-----------------

Figures at fixed vctrl = 0.30 V over the bands kept in pass 1, from the schematic, wire = 1. Temperature is 0 to 105 °C at either supply, supply is 0.665 to 0.735 V at either temperature, and both is 0 °C and 0.665 V to 105 °C and 0.735 V. The ring is faster when hot and when the supply is high at every process.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 20 20

   * - Process
     - Temperature
     - Supply
     - Both
     - Kvco/f at 0.5 × vdd
     - Span over the window
   * - tt
     - +4.3 to +7.2%
     - +0.9 to +5.6%
     - +7.4 to +10.4%
     - 0.65 to 0.90 /V
     - 18.4 to 30.1%
   * - ss
     - +3.2 to +5.7%
     - +4.8 to +6.3%
     - +9.3 to +11.0%
     - 0.62 to 0.81 /V
     - 17.3 to 26.4%
   * - ff
     - +5.5 to +7.3%
     - +0.5 to +2.2%
     - +7.0 to +8.4%
     - 0.74 to 0.91 /V
     - 22.2 to 30.4%

The largest step to the next band above, among the kept bands, is 4.8% at tt, 5.2% at ss and 4.3% at ff. A supply change of 10.5% moves the ring by at most 6.3%, about half of the earlier estimate of 5% for a 5% supply change; the case holds because temperature adds as much again.

Results
-------

Worst margin by the kind of move, from the schematic. Each entry is the smallest margin over every band, calibration extreme and other extreme of that kind; growth is the largest over all rows of the process.

.. list-table::
   :header-rows: 1
   :widths: 10 8 13 13 13 14 14 13

   * - Process
     - Wire
     - Temperature only
     - Supply only
     - Both
     - Envelope, one
     - Envelope, both
     - Growth needed
   * - tt
     - 1
     - +31 mV
     - +37 mV
     - −56 mV
     - −9 mV
     - −110 mV
     - 4.5%
   * - tt
     - 2
     - +40 mV
     - +21 mV
     - −55 mV
     - −16 mV
     - −114 mV
     - 4.6%
   * - ss
     - 1
     - +46 mV
     - +4 mV
     - −69 mV
     - −58 mV
     - −153 mV
     - 5.7%
   * - ss
     - 2
     - +65 mV
     - +19 mV
     - −17 mV
     - −67 mV
     - −152 mV
     - 5.8%
   * - ff
     - 1
     - +45 mV
     - +78 mV
     - +24 mV
     - −0.5 mV
     - −32 mV
     - 1.4%
   * - ff
     - 2
     - +31 mV
     - +77 mV
     - +14 mV
     - −9 mV
     - −37 mV
     - 1.7%

The three targets fall at different places in their bands at each wire load, so their margins move with placement (ss, both: −69 mV at wire 1, −17 mV at wire 2). The envelope takes the worst placement and moves by at most 5 mV between the two loads; it is the figure to design against. The drift figures above change by at most 0.3% with wire = 2.

Every row below 0 V of margin for the three targets, and the worst envelope row of each process (E), from the schematic, wire = 1; wire = 2 fails in the same pairs of extremes. f(0.20) and f(top) are the band's frequencies at 0.20 V and vdd − 0.20 V at the other extreme.

.. list-table::
   :header-rows: 1
   :widths: 8 8 14 7 9 14 9 9 9 9 8

   * - Process
     - Target GHz
     - Calibrated
     - Band
     - Error
     - Then at
     - f(0.20) GHz
     - f(top) GHz
     - vctrl V
     - Margin mV
     - Growth
   * - tt
     - 5.6
     - 0 °C, 0.665 V
     - 18
     - −0.7%
     - 105 °C, 0.735 V
     - 5.635
     - 6.915
     - 0.185
     - −15
     - 0.6%
   * - tt
     - 6.4
     - 0 °C, 0.665 V
     - 23
     - +1.4%
     - 105 °C, 0.735 V
     - 6.549
     - 8.029
     - 0.144*
     - −56
     - 2.3%
   * - tt
     - 6.4
     - 105 °C, 0.735 V
     - 19
     - +0.2%
     - 0 °C, 0.665 V
     - 5.187
     - 6.350
     - 0.476
     - −11
     - 0.8%
   * - tt E
     - 5.7
     - 0 °C, 0.665 V
     - 20
     - −3.3%
     - 105 °C, 0.735 V
     - 5.990
     - 7.351
     - 0.090*
     - −110
     - 4.5%
   * - ss
     - 4.8
     - 0 °C, 0.665 V
     - 23
     - −0.3%
     - 105 °C, 0.735 V
     - 4.879
     - 5.956
     - 0.156
     - −44
     - 1.6%
   * - ss
     - 5.6
     - 0 °C, 0.665 V
     - 27
     - +0.9%
     - 105 °C, 0.735 V
     - 5.731
     - 6.980
     - 0.138*
     - −62
     - 2.3%
   * - ss
     - 5.6
     - 105 °C, 0.735 V
     - 24
     - +0.9%
     - 0 °C, 0.665 V
     - 4.587
     - 5.581
     - 0.470
     - −5
     - 0.3%
   * - ss
     - 6.4
     - 0 °C, 0.665 V
     - 30
     - +1.6%
     - 105 °C, 0.735 V
     - 6.561
     - 7.963
     - 0.131*
     - −69
     - 2.5%
   * - ss
     - 6.4
     - 105 °C, 0.735 V
     - 27
     - −1.2%
     - 0 °C, 0.665 V
     - 5.159
     - 6.265
     - 0.496
     - −31
     - 2.1%
   * - ss E
     - 4.8
     - 0 °C, 0.665 V
     - 24
     - −4.0%
     - 105 °C, 0.735 V
     - 5.118
     - 6.247
     - 0.047*
     - −153
     - 5.7%
   * - ff E
     - 4.9
     - 0 °C, 0.665 V
     - 4
     - −3.2%
     - 105 °C, 0.735 V
     - 4.988
     - 6.326
     - 0.168
     - −32
     - 1.4%

Error is the kept band's frequency at 0.5 × vdd against the target at calibration. At ff and 105 °C, 0.735 V, 4.8 GHz keeps band 0 at +5.5%, 0.5% inside the 6% limit of cal_fail.

Analysis
--------

A band kept at one extreme holds its target at every other extreme when the window, in frequency, covers the drift on both sides of the calibration point, the placement error and the count error:

   span over the window ≥ 2·D + s + 2·c

with D the drift at fixed vctrl between the extremes, s the step to the next band and c the count error. At ss, the drift and step measured above and c = 1.6% ask for 30.4% over the window, 33% with the 8% step of the band budget. At 0.665 V the window is 0.265 V, so Kvco/f would have to reach about 1.0 per volt at 105 °C, against 0.62 to 0.64 now and 0.6 in the budget. The bottom of each band is set by the current floor, where the curve is flat, so the growth needed at the low edge (up to 5.8% in the envelope) cannot come from the gain alone.

Band tracking needs no change to the ring. While locked, the logic compares vctrl with a low and a high threshold once every 64 reference cycles; after two readings in a row beyond a threshold it moves one band towards the centre: one band slower below the low threshold, one band faster above the high one, then waits 64 cycles before the next reading. A band step moves the lock point by ln(1 + s)/(Kvco/f): 52 to 72 mV at tt, 63 to 82 mV at ss and 46 to 57 mV at ff. The largest envelope miss takes two or three steps, one at a time, as the drift is slow.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Proposal
   * - thresholds
     - 0.375 × vdd and 0.625 × vdd, the ends of the monitor's ladder: 0.249 and 0.416 V at 0.665 V. After one step vctrl lands at least 80 mV from the other threshold, so the rule does not hunt.
   * - sensing
     - the monitor's clocked comparator and ladder, with vctrl as one more input of its select, sampled between quadrature readings. Charge sharing with the low-pass and comparator kickback onto vctrl must stay within the 0.6 mV ripple budget; this is not yet simulated.
   * - step order
     - the next band in frequency, not in code: across the band[4] seam the order differs (at tt and 0 °C, 0.665 V band 15 runs at 5.50 GHz and band 16 at 5.26 GHz).
   * - frequency jump
     - one band step; at ss and 400 MHz a 20.8 MHz step at the phase detector. A continuous-time model of the loop with the budget's Icp 25 µA, Kvco 3.6 GHz/V, R, C1 and C2 gives a peak phase error of 1.3 rad of the reference (0.83 clk periods) 25 ns after the step, below 1% of it after 320 ns: no cycle slip, and under the ±2 clk periods that drop lock. The model and the logic bench must still run the case.
   * - end bands
     - at band 0 or 31 no step is possible; the rule holds the band and sets a status bit.
   * - cost
     - one input switch in quad_monitor, a state and two counters in the logic, one register bit to disable it.

The output clock moves by up to one band step, then returns to the target within about 320 ns; a user that cannot take this during traffic must disable tracking, and lock then holds only for the drifts whose margins above are positive.

Checks to add
-------------

The ring bench picks its band at the corner it runs, so it cannot see this case. The drift run above is the ring-side check: its worst margin with band tracking disabled is the figure to hold at 0 mV or better once bands grow, or to report as open. The logic bench needs a case that locks, steps the model ring by the measured drift of 11% in 10 µs and expects lock to hold with at most three band steps, and one at the band[4] seam.

Not done
--------

Only the schematic was run; an extracted ring runs slower and its drift was not measured. The pump's current mismatch outside its matched range, and so how far past the window the loop still locks, was not measured. Band tracking is a proposal: neither the comparator input nor the logic exists, and the jump estimate comes from a continuous-time model, not from the sampled loop or the transistor deck.

Ring band drift after calibration
=================================

The logic keeps the band whose count at vctrl = 0.5 × vdd is nearest the target, and the loop locks in it. This study keeps that band, moves temperature and supply to another extreme, and finds the vctrl at which the ring reaches the target again. The loop needs that vctrl inside the window of 0.20 V to vdd − 0.20 V, where the pump currents are matched. Where it lies beyond a band-tracking threshold, the study then steps the band by the tracking rule and goes on with the new band.

The result, from the schematic at wire = 1 and wire = 2: without tracking, the kept band loses the window when temperature and supply move together, by up to 69 mV for the three targets and 159 mV for the worst placement of a target in its band, both at ss. With band tracking at vc_window's thresholds, 0.35 and 0.65 × vdd, and a reach of five codes, every case at every process and wire load ends between the two thresholds, at least 33 mV inside the window, after at most four steps, and no step lands beyond the other threshold. With both thresholds 15 mV nearer mid control, or 15 mV further out, which covers the window bench's worst thresholds under mismatch, the same holds, at least 48 and 18 mV inside the window. This holds when the rule counts the present band again before it steps. If the rule compares with the present band's count kept from calibration, it fails in 15 cases at wire = 1 and 11 at wire = 2, finding no band or landing beyond the other threshold, and leaves vctrl up to 117 mV outside the window.

Method
------

``scripts/ring_drift.py`` simulates the schematic netlists of ring_vco with quad_div as its load, with the start-up of the ring bench: uic, en rising at 0.1 ns, trap, a largest step of 2.5 ps or a sixtieth of the period, whichever is smaller.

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
   * - pass 3
     - the bands that tracking steps to at each extreme, measured as in pass 2, in rounds until no step reaches an unmeasured band; a check of printed tables measures in the same way the bands it reaches without a curve (``--fill``)
   * - targets
     - 4.8, 5.6 and 6.4 GHz
   * - check
     - the band kept at one extreme, at each of the three others: vctrl for the target by linear interpolation, margin to the nearer window edge (negative outside)
   * - envelope
     - the same check for the worst target in 4.8 to 6.4 GHz that each band kept in pass 1 can be kept for: half the gap to the nearest band above or below at 0.5 × vdd, plus the count error of 4 in 256
   * - tracking
     - thresholds at vc_window's ladder taps, 0.35 and 0.65 × vdd: 0.233 and 0.432 V at 0.665 V, 0.257 and 0.478 V at 0.735 V. Where the check's vctrl lies beyond one, the rule counts up to five codes at 0.5 × vdd in the wanted direction, as the logic does (TRK_REACH), faster above the high threshold and slower below the low one, and the first whose frequency is beyond the present band's becomes the band. The check goes on with the new band's vctrl for the target. A landing beyond the same threshold steps again, up to four steps. A landing beyond the other threshold is marked as hunting, and a rule that finds no code as no band.
   * - thresholds under mismatch
     - tracking again with both thresholds 15 mV nearer mid control (narrow) and with both 15 mV further out (wide); the window bench's lowest and highest thresholds over its mismatch seeds lie within 15 mV of the taps at tt, ss and ff
   * - present count
     - tracking: the present band counted again at the other extreme before each step; stored: the first step compares with the present band's frequency at the calibration extreme, as a count kept from calibration would
   * - growth
     - the share by which the band's frequency at the window edge would have to move to reach the target
   * - wire
     - 1 and 2

The run fails when ngspice stops early, when a level has fewer than four edges, when its periods differ by more than 2%, or when tracking still reaches an unmeasured band after six rounds. Below 0.15 V and above vdd − 0.15 V the curve is extended along its end segment; these vctrl values are marked with an asterisk, and their margins are optimistic, since the curve flattens towards the current floor. Tracking is applied at the other extreme with exact frequencies. In the loop the trip comes on the way, when vctrl crosses the threshold, and its counts carry an error of 4; the seam check in the datasheet (Band seam) covers that error at the corners.

Command, from the repository root: ``make ring-drift``, which writes build/drift/drift_w1.txt and build/drift/drift_w2.txt, then ``make plot-ring-drift`` for the plot below. ``python3 scripts/ring_drift.py --tables build/drift/drift_w1.txt`` checks the printed tables again without simulating; it stops where tracking reaches a band without a tuning curve, and ``--fill --wire W`` measures those bands first and prints the completed tables. The figures below are from ``make ring-drift`` at commit 062c902, on the cells of commit a28db12. Wire = 1 took 13.9 minutes and wire = 2 15.7 minutes with two ngspice processes of one thread each, 60.0 CPU minutes in all, on a machine shared with other runs. The tracking figures are from a check of those tables at commit 38b8ec1, with the thresholds and reach above: ``python3 scripts/ring_drift.py --tables drift_wW.txt --fill --wire W --jobs 1``. It measured the eight tuning curves that tracking now reaches without one (at ff, 0 °C and 0.735 V, bands 1, 3 and 8 at wire = 1 and band 3 at wire = 2; at tt, wire = 2, band 24 at 0 °C and 0.665 V and bands 10 and 13 at 0 °C and 0.735 V; at ss, wire = 2, band 19 at 105 °C and 0.735 V), in 1.2 CPU minutes, on the same cells; no other simulation was run. The figures without tracking are those of the first run.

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
     - +4.4 to +7.4%
     - +1.0 to +5.6%
     - +7.6 to +10.6%
     - 0.65 to 0.90 /V
     - 18.4 to 30.2%
   * - ss
     - +3.3 to +6.0%
     - +4.8 to +6.4%
     - +9.5 to +11.3%
     - 0.61 to 0.81 /V
     - 17.3 to 26.4%
   * - ff
     - +5.7 to +7.6%
     - +0.5 to +2.2%
     - +7.2 to +8.8%
     - 0.74 to 0.91 /V
     - 22.1 to 30.4%

Between adjacent codes that are both kept, the seam aside, the largest step is 4.9% at tt, 5.2% at ss and 3.4% at ff.

Results
-------

Worst margin to the window by the kind of move, from the schematic, in mV. Each entry is the smallest margin over every band, calibration extreme and other extreme of that kind: for the three targets (targets) and for the worst placement of a target in its band (envelope), without tracking, with tracking at the taps and with both thresholds 15 mV nearer mid control or further out (smallest over targets and envelope), and with the present band's count kept from calibration (stored) at the taps.

.. list-table::
   :header-rows: 1

   * - Process
     - Wire
     - Targets, temperature
     - Targets, supply
     - Targets, both
     - Envelope, temperature
     - Envelope, supply
     - Envelope, both
     - Tracking, targets
     - Tracking, envelope
     - Tracking, thresholds 15 mV nearer mid
     - Tracking, thresholds 15 mV further out
     - Stored, targets
     - Stored, envelope
     - Stored, cases with no band or hunting
     - Most steps: tracking / nearer / further out
   * - tt
     - 1
     - +29
     - +34
     - −56
     - −5
     - −10
     - −115
     - +34
     - +35
     - +50
     - +18
     - −15
     - −115
     - 10
     - 3 / 4 / 3
   * - tt
     - 2
     - +41
     - +20
     - −54
     - −8
     - −18
     - −117
     - +40
     - +34
     - +48
     - +18
     - −54
     - −117
     - 7
     - 4 / 4 / 3
   * - ss
     - 1
     - +46
     - +3
     - −69
     - −25
     - −60
     - −159
     - +36
     - +33
     - +50
     - +18
     - +36
     - +24
     - 3
     - 3 / 3 / 3
   * - ss
     - 2
     - +63
     - +16
     - −21
     - −18
     - −68
     - −153
     - +36
     - +33
     - +51
     - +19
     - +36
     - +26
     - 1
     - 3 / 3 / 3
   * - ff
     - 1
     - +44
     - +78
     - +22
     - −5
     - +44
     - −38
     - +42
     - +34
     - +50
     - +20
     - +22
     - +44
     - 2
     - 2 / 3 / 2
   * - ff
     - 2
     - +28
     - +75
     - +11
     - −13
     - +40
     - −41
     - +39
     - +34
     - +48
     - +18
     - +33
     - −39
     - 3
     - 3 / 3 / 2

With tracking the smallest margin is set by the low threshold at 0.665 V: a case whose vctrl lies just above it, 33 mV inside the window edge (18 mV with the thresholds 15 mV further out), does not step. Every case that stepped ended between the thresholds. Four steps were needed only at tt, each down across the seam at 105 °C and 0.735 V from a band kept at 0 °C and 0.665 V, where band 15 runs close to band 16 and that step gains little: twice at wire = 2 at the taps (band 17 to 16, 15, 14 and 13, and band 19 to 18, 17, 16 and 15), and with the thresholds 15 mV nearer mid control once at wire = 1 and four times at wire = 2. The drift at fixed vctrl moves by at most 0.3% between the wire loads, and the largest step between adjacent kept codes, the seam aside, is 5.2% at tt, 5.8% at ss and 5.1% at ff at wire = 2.

.. image:: ring_drift.png

Without tracking, the three targets fall at different places in their bands at each wire load, so their margins move with placement, and the envelope takes the worst placement. Every case of the three targets that leaves the window has temperature and supply moving together. For the envelope, temperature alone or supply alone also leaves it at every process.

The seam at the extremes
------------------------

The step from band 15 to band 16 at 0.5 × vdd moves with temperature and supply as well as with the process: −4.8 to −1.3% at tt, −11.4 to −8.0% at ss and +2.6 to +6.9% at ff at wire = 1, and −2.7 to +1.1%, −9.2 to −5.7% and +5.1 to +9.5% at wire = 2. ``scripts/band_cover.py --drift`` (commit a046dde, on the tables of the run above) runs rtl/band_search.sv in Icarus on each extreme's pass-1 frequencies, for targets from 4.8 to 6.4 GHz in 10 MHz steps, with each of the 729 combinations of −4, 0 and +4 counts on the six counts. At no extreme did a target between band 15 and band 16 set cal_fail, and no search set cal_fail where a band lay within 11 counts of 256. Apart from the case below, the kept count was at most 11 counts from 256.

The one exception is not the seam. At ff, 105 °C and 0.735 V, band 0 runs at 5.07 GHz at 0.5 × vdd (wire = 1; 5.05 GHz at wire = 2), 5.6% above 4.8 GHz. Targets from 4.80 to 4.84 GHz (4.82 at wire = 2) then set cal_fail when the count error is +2 or more (+3 at wire = 2). Band 0 would lock 4.8 GHz at 0.29 V, inside the window. The check took 4.2 CPU minutes a wire load.

Band tracking and the seam
--------------------------

Tracking crossed the seam between band 15 and band 16 in the study at tt only: at wire = 1 from band 17 down to 16 and on to 14, and from band 14 up to 15, and on to 18 and 19 with the thresholds nearer mid control; at wire = 2 from band 16 down to 15, 14 and 13, and from band 15 up to 18 and 19. Each ended between the thresholds. At ss and ff the kept bands and their steps stay on one side of the seam. The datasheet's Band seam section checks the rule at the corners, with the count error and the thresholds 15 mV either way, from every band in use.

The present band's count must be fresh. By the time vctrl reaches a threshold the ring has drifted by about as much as carried vctrl there, more than one band step. Compared with a count kept from calibration, the next code in the wanted direction then often reads as not beyond it. With the stored count the rule found no band, or landed beyond the other threshold, in 15 cases at wire = 1 and 11 at wire = 2, and jumped two to five codes in others (the failure note on the stored count). From band 15 at ss the first faster code is four or five codes away, within the rule's reach of five (the failure note on the seam reach).

Analysis
--------

A band kept at one extreme holds its target at every other extreme, with no tracking, when the window, in frequency, covers the drift on both sides of the calibration point, the placement error and the count error:

   span over the window ≥ 2·D + s + 2·c

with D the drift at fixed vctrl between the extremes, s the step to the next band and c the count error. At ss, D = 11.3%, s = 5.2% and c = 1.6% ask for 31.0% over the window, against 17.3 to 26.4%. At 0.665 V the window is 0.265 V, so Kvco/f would have to reach about 1.0 per volt at 105 °C against 0.61 to 0.81, and the bottom of each band is set by the current floor, where the curve is flat. Band tracking needs no change to the ring: a step moves the lock point by about ln(1 + s)/(Kvco/f), and the thresholds at 0.35 and 0.65 × vdd leave 200 mV between them at 0.665 V, 170 mV with both 15 mV nearer mid control, room for the largest step in use.

The output clock moves by up to one band step at each tracking step and returns to the target as the loop relocks. A user that cannot take this during traffic must disable tracking, and lock then holds only for the drifts whose margins without tracking are positive.

Not done
--------

Only the schematic was run; an extracted ring runs slower and its drift was not measured. The pump's current mismatch outside its matched range, and so how far past the window the loop still locks, was not measured. The study applies the tracking rule at the other extreme with exact frequencies; it does not run the logic, the window detector or the loop through a step. The logic bench's drift case does that on the model.

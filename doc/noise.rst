Phase noise and jitter
======================

Random jitter and phase noise of INDAQ are estimates from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so the model bench measures how strongly each source moves the ring's phase and how much noise each device makes, and model/noise.py adds the sources up through the locked loop's transfer. The jitter of a noiseless transient is never given as random jitter.

Method
------

The model bench (``bench/loop.py --mode model``) runs the noise budget at the lowest, middle and highest lock points in use at 300 MHz and at 400 MHz. The lock points in use at a reference are those of the bandwidth rows: every band whose lock point at that reference lies inside the control window, with the pump current that the calibration sets there. The middle one is the one nearest mid-window, and a lock point that is two of these is run once, so a run holds up to six. The ring table, the pump table and the divider and pfd timing are measured once a run; each lock point has its own kick transient, stage, V-to-I, pump and filter decks, since all of them move with the band, vctrl or pump current. The bench prints each lock point's jitter with its reference, band and vctrl and gives the worst as jitter_ps, with jitter_fref_mhz, jitter_band, jitter_vctrl and jitter_top_mhz naming where it was found and how far it was integrated. Every run is at the bench's corner and wire load, on the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Simulation and model
   * - ring stages
     - Impulse sensitivity: one transient of the ring at its lock point, loaded by quad_div, with 24 charge kicks of 1 fC on the stage node a1, about three periods apart, each landing 0.618 of a cycle after the one before so that together they cover the cycle and never lock to it. Every edge of a1, a3 and ro outside the period after a kick is fitted as one period, an offset for each kind of edge and a phase step for each kick, which gives the phase step per charge g(x) = Γ(x)/qmax at each kick's phase x. Device noise: one copy of the stage's devices (its pull-up and pull-down stacks, band capacitors and switches, found by connectivity from a1) in a .noise deck, with a1 and its gate nets held in turn at the voltages of 16 points of a cycle of the same transient before the first kick. Each operating point starts from the stack's inner nets at their mean over the cycle and must leave them within 0.1 V of the rails (the failure note on the stage's false operating point). The short-circuit noise current into a1 is fitted as W(x) + K(x)/f from 1 kHz to 100 MHz, and each device's own flicker generator as K_d(x)/f; a band switch's, which reaches a1 through its capacitor and lies many decades below the stage's, counts as none. The free ring's phase noise is S = 3 mean(g²W)/(2πf)² + 3 Σ_d mean(g√K_d)²/(f (2πf)²) (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", with the noise modulated over the cycle and flicker through the mean of the sensitivity). Each device's flicker is independent of the others' and slow against the cycle, so each is upconverted on its own and the devices add as powers; summed first, the pull-up's part, seen on the rising edge, and the pull-down's, seen on the falling edge, would cancel. The three stages are alike, so each adds the same.
   * - ring V-to-I
     - .noise of the ring with a1 held, at the lock point: the noise at the stages' bias gates pb and nb, referred to vctrl. Noise from ahead of pb reaches pb and nb as vctrl does. Noise made in the nb mirror reaches nb alone and moves only the pull-down half of each stage, so S_v = S_pb + s²(S_nb − S_pb), where s is the share of the ring's gain that passes through nb. The kick transient measures s: after its last kick it drives 1 µA into nb alone, and the ring's frequency and nb's mean over ten periods after 0.4 ns of settling, against the fitted period and nb's mean over the kicked span, give the frequency's slope in nb alone, taken times nb's gain from vctrl and divided by Kvco. Then S = Kvco² S_v/f².
   * - pump
     - .noise of bias and charge_pump with both sources on and vctrl held at the lock point: the noise current into vctrl, fitted as W + K/f. While locked both sources conduct only for the PFD's reset pulse t_on of each reference period (d = t_on·fref, 0.023 at tt), so the white part is taken times d and the flicker part, which is slow against the window, times d². It drives vctrl through the filter's impedance Z, and S = Kvco²|Z|²S_i/f².
   * - loop filter
     - .noise of loop_filter with the pump open (vctrl held at DC through a noiseless 1 TΩ): the noise at vctrl, mostly R's thermal noise, and S = Kvco² S_v/f².
   * - reference
     - A source floor of −150 dBc/Hz at the reference (a crystal oscillator and fanout buffer), and the kit buffer BUFx2 at the reference input, two stages as below.
   * - dividers and buffers
     - Each switching stage adds γkT/C of noise on its node, read as edge time through the edge rate measured in the bench's divider and PFD runs (clk, fb and ref at mid-supply), with γ = 2 and C = 1 fF, the smallest internal node, so that the estimate errs high. quad_div and clk_buf count 6 stages at clk; fb_div and the PFD's input 6 at fb.

The loop shapes each source with the closed-loop transfer T of the sampled loop (model/transfer.py, the same as for the bandwidth rows). Noise of the ring, of the V-to-I and at vctrl is suppressed by \|1 − T\|², the reference and fb_div's edges follow by N²|T|² with N = 16, and the edge noise of quad_div and clk_buf, inside the loop ahead of fb_div, by \|1 − T\|². The phase noise at the ring is integrated from 100 kHz to 150 MHz at 400 MHz. At 300 MHz, where fref/2 is 150 MHz, it is integrated from 100 kHz to 149.85 MHz, just under fref/2, because the sampled transfer holds below fref/2 only; the printed lines say which. The jitter is read as rms time at the ring, which clk and clkq carry unchanged.

Results
-------

Every figure below comes from the model bench in the clean-clone CI run of commit 036611a (signoff run, schematic), at each corner with wire = 1 and wire = 2, on the schematic netlists. They are model figures, estimates from simulated sensitivities and device noise. The run includes two design changes since the budget's first runs at commit 5a24396: the gain step counts on the half of the control window that holds the lock point, and ring_vco's V-to-I reaches the stages through 1:2 mirrors instead of 1:8 (commit 6b777bf).

.. list-table:: Worst integrated jitter at the ring over the lock points, and where it lies (wire = 1 / wire = 2)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - jitter (ps rms; the specification's limit 5, stretch 4)
     - 3.074 / 3.464
     - 2.553 / 3.037
     - 3.019 / 2.784
   * - reference (MHz), band, vctrl (V)
     - 300, 13, 0.236 / 300, 14, 0.202
     - 400, 30, 0.243 / 300, 15, 0.448
     - 300, 5, 0.201 / 400, 14, 0.228
   * - integrated from 100 kHz to (MHz)
     - 149.85 / 149.85
     - 150 / 149.85
     - 149.85 / 150
   * - free ring L(1 MHz) there, at 16 × fref (dBc/Hz)
     - −74.61 / −74.06
     - −73.95 / −74.61
     - −75.08 / −72.97
   * - the same, scaled to 5.6 GHz (dBc/Hz)
     - −73.3 / −72.7
     - −75.1 / −73.3
     - −73.7 / −74.1
   * - model bench, whole run (CPU minutes)
     - 3.32 / 4.03
     - 3.33 / 3.35
     - 3.09 / 3.11

.. list-table:: Jitter (ps rms) at each lock point, with its band and vctrl (V), wire = 1 / wire = 2
   :header-rows: 1
   :widths: 22 26 26 26

   * - Lock point
     - tt
     - ss
     - ff
   * - 300 MHz, lowest
     - 3.074 (13, 0.236) / 3.464 (14, 0.202)
     - 2.552 (23, 0.262) / 2.483 (23, 0.288)
     - 3.019 (5, 0.201) / 2.779 (5, 0.218)
   * - 300 MHz, middle
     - 2.591 (11, 0.344) / 2.774 (11, 0.365)
     - 2.407 (22, 0.313) / 2.445 (22, 0.331)
     - 2.305 (0, 0.368) / 2.317 (0, 0.371), also the highest
   * - 300 MHz, highest
     - 2.496 (8, 0.470) / 2.494 (8, 0.479)
     - 2.321 (20, 0.417) / 3.037 (15, 0.448)
     - band 0 is the lowest band
   * - 400 MHz, lowest
     - 2.182 (23, 0.261) / 2.127 (23, 0.284)
     - 2.553 (30, 0.243) / 2.664 (31, 0.217)
     - 2.637 (13, 0.251) / 2.784 (14, 0.228)
   * - 400 MHz, middle
     - 2.078 (21, 0.347) / 2.060 (21, 0.362)
     - 2.346 (29, 0.320) / 2.383 (29, 0.351)
     - 2.337 (10, 0.375) / 2.210 (11, 0.363)
   * - 400 MHz, highest
     - 2.489 (15, 0.487) / 1.895 (18, 0.480)
     - 2.247 (27, 0.461) / 2.298 (28, 0.406)
     - 2.079 (6, 0.528) / 2.081 (7, 0.516)

.. list-table:: Jitter by source at the worst lock point, tt, wire = 2 (300 MHz, band 14, 0.202 V)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - Jitter (ps rms)
     - Share (%)
     - Architecture budget (ps)
   * - ring stages, white
     - 2.016
     - 33.9
     - 1.2 (ring)
   * - ring stages, flicker
     - 0.108
     - 0.1
     -
   * - ring V-to-I
     - 2.711
     - 61.2
     -
   * - charge pump
     - 0.451
     - 1.7
     - 0.5 (pump and filter)
   * - loop filter
     - 0.559
     - 2.6
     -
   * - reference and its buffer
     - 0.117
     - 0.1
     - 0.3
   * - dividers and buffers
     - 0.210
     - 0.4
     - 0.3
   * - total
     - 3.464
     - 100
     - 1.4

The jitter row (at most 5 ps) and the stretch row (at most 4 ps) hold at every corner and wire load. The worst lock point is the lowest in use at its reference, near the window's floor, at every corner and wire load but ss, wire = 2: at 300 MHz at tt and at ff, wire = 1, and at 400 MHz at ss, wire = 1 and ff, wire = 2, where the lowest lock point at 300 MHz lies within 0.01 ps of it. At ss, wire = 2 it is the highest lock point at 300 MHz, band 15, whose ring white part, 1.875 ps, is the largest of that run; band 15 is also the worst of the 400 MHz lock points at tt, wire = 1. At a lower reference the ring is slower, so the same phase noise is more time. The mid-window lock point at 400 MHz, the only one of the previous budget, reads 2.060 to 2.383 ps.

The pump current is set from the gain near the lock point, as design review finding 26 planned: the gain step counts on the half of the control window that holds the lock point, and the bandwidth at the worst lock point is 17.0 MHz (tt, wire = 2), against 16.0 MHz with the secant over the whole window at commit 5a24396.

The V-to-I's noise at pb came mostly from its pb diode, the diode's band[4] copy and switch and the floor resistor Rf: 94% of the noise power at 10 MHz in a .noise run with a summary by device, outside the bench, of the V-to-I deck of 300 MHz, band 13, 0.235 V (tt, wire = 1, commit 5a24396). The branch is now four times wider at a quarter of the resistance and reaches the stages through 1:2 mirrors instead of 1:8, so at the same ring current each branch device's noise current reaches the ring at half the amplitude. Referred to vctrl, the V-to-I's white noise at the worst lock point, 300 MHz, band 14, 0.202 V (tt, wire = 2), is 4.95e-15 V²/Hz against 2.02e-14 V²/Hz at commit 5a24396, a quarter, and 1.27e-15 V²/Hz at 400 MHz, band 21, mid-window. The V-to-I part of the worst jitter at tt fell from 4.649 / 5.415 ps with the previous branch (model bench at tt on the half-window gain step; the failure note on the jitter at the window's floor) to 2.327 / 2.711 ps (wire = 1 / wire = 2), about half. It still grows as vctrl falls, and it is still the largest source, with the ring stages' white noise next.

Each device's own flicker gives the stages 0.077 to 0.108 ps at the worst lock points, against 0.03 ps when the devices' flicker was summed first (design review, finding 28); the devices' flicker adds up to the stage's summed density within 1% at every point of every lock point, and the stage's sensitivity still averages to nearly zero over the cycle, so flicker stays small. The kicks are small signal: at tt, wire = 1, 0.5 fC and 1 fC give the same ring white jitter (1.165 ps, previous budget, commit 0eeb37b). The edge fit leaves 4.1 to 10.5 fs rms over the 34 kick runs, and 0.424 to 0.557 of the ring's gain passes through nb. The free ring's L(1 MHz), scaled to 5.6 GHz, misses the ring budget of −80 dBc/Hz at 5.6 GHz in the architecture's budgets table at every worst lock point, by 4.9 to 7.3 dB.

The same run also ran the project's own rows at ss, 0 °C, wire = 1, whose configuration runs the model bench there, once with the passives nominal and once with R and C at 0.8 (rscale = cscale = 0.8). Their jitter_ps read 2.770 ps with the passives nominal (300 MHz, band 25, 0.221 V) and 2.974 ps at 0.8 (400 MHz, band 14, 0.212 V), each at the lowest lock point at its reference. No row holds the jitter at those crossings.

doc/phase_noise.png shows L(f) at the locked ring by source, the total and the free ring at the worst lock point of the six corner runs of the release run of commit 6a37170, ss, wire = 2, 300 MHz, band 15, 0.448 V (2.992 ps at tt, wire = 2 and 3.038 ps there; the pfd's edge alignment and the corrected gain count came after the run of the tables above, and the datasheet's Noise section gives that run's figures), drawn by ``make plot-phase-noise`` from the table phase_noise.txt that the model bench writes into its run folder for its worst lock point (``NOISE_RUN`` names the folder, ``NOISE_LABEL`` the run for the title). Each lock point's own table is phase_noise_fFREF_bBAND.txt in the same folder.

.. image:: phase_noise.png

A lock point's noise runs cost about half a CPU minute, almost all of it in the kick transient (14,313 to 15,109 steps, 18 to 27 s); the stage, V-to-I, pump and filter .noise decks take 1 to 2 s together. At tt, wire = 2 the pump deck of band 18 at 400 MHz found no operating point with source stepping (67 s) and ran once more with gmin stepping (5 s; the failure note on the pump noise deck's operating point). The stage deck holds one copy of the stage and moves its held nets from point to point, where the previous deck held 16 copies and the V-to-I's whole ring in one circuit (11 s). The ring table, pump table and timing runs are shared by all lock points. A whole model bench run took 3.09 to 4.03 CPU minutes on a machine shared with other runs, against the architecture's 5.

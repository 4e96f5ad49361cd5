Phase noise and jitter
======================

Random jitter and phase noise of INDAQ are estimates from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so the model bench measures how strongly each source moves the ring's phase and how much noise each device makes, and model/noise.py adds the sources up through the locked loop's transfer. The jitter of a noiseless transient is never given as random jitter.

Method
------

The model bench (``bench/loop.py --mode model``) runs the noise budget at the 400 MHz lock point of the band that its ring table puts nearest mid-control at 6.4 GHz, with the pump current that the calibration chooses there at 400 MHz. Every run is at the bench's corner and wire load, on the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Simulation and model
   * - ring stages
     - Impulse sensitivity: one transient of the ring at its lock point, loaded by quad_div, with 24 charge kicks of 1 fC on the stage node a1, about three periods apart, each landing 0.618 of a cycle after the one before so that together they cover the cycle and never lock to it. Every edge of a1, a3 and ro outside the period after a kick is fitted as one period, an offset for each kind of edge and a phase step for each kick, which gives the phase step per charge g(x) = Γ(x)/qmax at each kick's phase x. Device noise: the stage's devices (its pull-up and pull-down stacks, band capacitors and switches, found by connectivity from a1) are copied 16 times into one .noise deck, each copy with a1 and its gate nets held at the voltages of one of 16 points of a cycle of the same transient before the first kick. The short-circuit noise current into a1 is fitted as W(x) + K(x)/f from 1 kHz to 100 MHz. The free ring's phase noise is S = 3 mean(g²W)/(2πf)² + 3 mean(g√K)²/(f (2πf)²) (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", with the noise modulated over the cycle and flicker through the mean of the sensitivity). The three stages are alike, so each adds the same.
   * - ring V-to-I
     - .noise of the ring with a1 held, at the lock point: the noise at the stages' bias gates pb and nb, referred to vctrl. Noise from ahead of pb reaches pb and nb as vctrl does. Noise made in the nb mirror reaches nb alone and moves only the pull-down half of each stage, so S_v = S_pb + s²(S_nb − S_pb), where s is the share of the ring's gain that passes through nb. A second short transient measures s: two rings at the lock point, one with 1 µA into nb, give the frequency's slope in nb alone, taken times nb's gain from vctrl and divided by Kvco. Then S = Kvco² S_v/f².
   * - pump
     - .noise of bias and charge_pump with both sources on and vctrl held at the lock point: the noise current into vctrl, fitted as W + K/f. While locked both sources conduct only for the PFD's reset pulse t_on of each reference period (d = t_on·fref, 0.023 at tt), so the white part is taken times d and the flicker part, which is slow against the window, times d². It drives vctrl through the filter's impedance Z, and S = Kvco²|Z|²S_i/f².
   * - loop filter
     - .noise of loop_filter with the pump open (vctrl held at DC through a noiseless 1 TΩ): the noise at vctrl, mostly R's thermal noise, and S = Kvco² S_v/f².
   * - reference
     - A source floor of −150 dBc/Hz at 400 MHz (a crystal oscillator and fanout buffer), and the kit buffer BUFx2 at the reference input, two stages as below.
   * - dividers and buffers
     - Each switching stage adds γkT/C of noise on its node, read as edge time through the edge rate measured in the bench's divider and PFD runs (clk, fb and ref at mid-supply), with γ = 2 and C = 1 fF, the smallest internal node, so that the estimate errs high. quad_div and clk_buf count 6 stages at clk; fb_div and the PFD's input 6 at fb.

The loop shapes each source with the closed-loop transfer T of the sampled loop (model/transfer.py, the same as for the bandwidth rows). Noise of the ring, of the V-to-I and at vctrl is suppressed by |1 − T|², the reference and fb_div's edges follow by N²|T|² with N = 16, and the edge noise of quad_div and clk_buf, inside the loop ahead of fb_div, by |1 − T|². The phase noise at the ring is integrated from 100 kHz to 150 MHz and read as rms time at the ring, which clk and clkq carry unchanged.

Results
-------

Every figure below comes from the model bench in ``signoff sim signoff/indaq.toml model --corner CORNER`` at commit 0eeb37b, at each corner with wire = 1 and wire = 2, on the schematic netlists. They are model figures, estimates from simulated sensitivities and device noise.

.. list-table:: Integrated jitter at the ring from 100 kHz to 150 MHz and the free ring at 6.4 GHz (wire = 1 / wire = 2)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - jitter (ps rms; the specification's limit 5, stretch 4)
     - 3.14 / 3.10
     - 3.56 / 3.43
     - 3.66 / 3.70
   * - free ring L(1 MHz) (dBc/Hz)
     - −70.5 / −70.6
     - −70.0 / −70.3
     - −69.1 / −69.0
   * - share of the ring's gain through nb
     - 0.505 / 0.509
     - 0.507 / 0.519
     - 0.541 / 0.533
   * - model bench, whole run (CPU minutes)
     - 3.15 / 3.02
     - 3.25 / 2.95
     - 3.15 / 3.14

.. list-table:: Jitter by source at tt, wire = 1
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - Jitter (ps rms)
     - Share (%)
     - Architecture budget (ps)
   * - ring stages, white
     - 1.17
     - 13.8
     - 1.2 (ring)
   * - ring stages, flicker
     - 0.03
     - 0.0
     -
   * - ring V-to-I
     - 2.82
     - 80.5
     -
   * - charge pump
     - 0.45
     - 2.1
     - 0.5 (pump and filter)
   * - loop filter
     - 0.56
     - 3.2
     -
   * - reference and its buffer
     - 0.10
     - 0.1
     - 0.3
   * - dividers and buffers
     - 0.18
     - 0.3
     - 0.3
   * - total
     - 3.14
     - 100
     - 1.4

The jitter row holds at every corner and wire load, and so does the stretch row, with 0.30 ps to spare at ff, wire = 2. The free ring's L(1 MHz) misses the budget of −80 dBc/Hz at 5.6 GHz in the architecture (Budgets) (−70.5 dBc/Hz at 6.4 GHz is −71.7 dBc/Hz at 5.6 GHz). The stages alone come to about −80 dBc/Hz. The V-to-I's white noise, about 71 nV/√Hz referred to vctrl at tt and turned into frequency by a Kvco of 4.9 GHz/V, adds the rest and sets 80% of the jitter, so the V-to-I is where the ring's noise can be lowered. The stages' flicker adds little because the stage's sensitivity averages to nearly zero over the cycle (−0.006 rad/fC against a peak of 0.12 rad/fC at tt).

The kicks are small signal: at tt, wire = 1, 0.5 fC and 1 fC give the same ring white jitter (1.165 ps). The edge fit leaves 18 to 38 fs rms over the six runs.

doc/phase_noise.png shows L(f) at the locked ring by source, the total and the free ring at tt, wire = 1, drawn by ``make plot-phase-noise`` from the table phase_noise.txt that the model bench writes into its run folder (``NOISE_RUN`` names the folder, ``NOISE_LABEL`` the run for the title).

.. image:: phase_noise.png

The noise runs add about one CPU minute to a model bench run: the kick transient (about 13,000 steps of 1 ps, 25 s), the stage and V-to-I .noise deck (15 to 23 s), the nb transient (10 to 14 s) and the pump and filter .noise deck (1 s). A whole model bench run took 2.95 to 3.25 CPU minutes against the architecture's 5.

# loop: split bench over its CPU budget

The architecture gives the split loop bench 15 CPU minutes a run. In the clean-clone sign-off run of commit 583dc83 it took 24.3 to 25.8, and about 33 at ff, wire 1, where the settling run stalled under trap and ran again with gear. Run by hand on this machine under load (tt, wire 1, before any change below), it took 26.4: ring measurement 2.5, pump and pfd presets 0.34, settling run 11.8 (30,883 steps), each transistor run 6.0 and 5.8 (10,368 and 10,358 steps).

Cause: BSIM-CMG evaluation is 80 to 90% of every run's analysis time, and ngspice's OSDI devices have no bypass, so a run costs its Newton iterations times its devices. The settling run (506 devices) needs 3.0 iterations an attempt over about 200 accepted and 25 rejected steps a reference cycle for 150 cycles, and each transistor run (703 devices) 4.0 iterations a step over 25 ns at the architecture's largest step of 3.1 ps. At the ten-cycle length and step the transistor runs alone come to about 10 CPU minutes, and the settling run to 11, so the budget cannot be met without shortening a run that the architecture fixes.

Four attempts, each measured against the run before it:

1. Solver and tolerances. The default solver, itl4 = 25, pivtol and pivrel left the settling run's steps and iterations unchanged; vntol = 1e-5 cut the ring measurement's iterations by 2.4%, with frequencies within 12 ppm. LTE control of the kit cells' steps (chgtol = 1e-17, where the default 1e-14 never binds on their sub-femtocoulomb charges) took 1.6 ps steps on every pfd edge and 1.7 times the iterations of the 5 ps guard at ff. None was kept.
2. Fewer settling-run steps. Guard windows of 330 ps behind a rising edge and 150 ps behind a falling one, against 450 and 200, took 14% fewer steps but only 8% fewer iterations over the first ten cycles at tt, with phase errors within 0.16 ps and vctrl within 9 µV. About a fifth of the steps are spent slowing from the 200 ps largest step to the guard's 5 ps ahead of each edge. ngspice judges each step against the bound at its end, which there is half the step, and the run's 25 rejected steps a cycle match one rejection for each step of those approaches; an approach slow enough to pass that test takes as many steps. The windows were kept, since the pfd's reset ends later at ss than at tt and a stall costs a rerun.
3. Shorter transistor runs. Each run now starts from the ring measurement's state 0.4 ns ahead of an fb edge and closes on the next fb edge, with the reference and pfd enable placed before the run from the stand-in ring's period at the settled vctrl and the reference buffer's delay in the settling run; before, each run measured 16 ring periods, stopped at 3 ns and closed 0.6 to 3.1 ns later. The monitor's nets are preset from an operating point of the monitor alone, which removes about a CPU minute of gmin stepping from each run's operating point. At tt, wire 1 the runs took 9,292 and 9,295 steps and 5.15 and 5.28 CPU minutes, and the bench 24.6 (ring 2.3, presets 0.38, settling run 11.4). Kept.

Figures of the kept change against the run before it (tt, wire 1, schematic): settle_ns 170, phase_offset_ps −13.26 and model_error_pct 16.46 unchanged (the settling run is the same deck); spur_dbc −57.54 against −57.63, power_mw 0.6465 against 0.6466, error_gap_start_ps 39.98 against 39.89, vctrl_late_minus_early_mv 0.390 against 0.397; the first phase errors are +19.11 and −20.86 ps for the placed ±20 ps. The bench stops when a first error misses its step by more than 3 ps. Each transistor run's iterations fell from 41,524 to 36,795, and its operating point from 62 s to under 1 s of analysis time.

With these changes (`signoff sim signoff/indaq.toml loop`, schematic, on this machine under load), every run locked and no settling run needed the retry; each cell gives wire 1 / wire 2:

| Run, CPU minutes (steps) | tt | ss | ff |
|---|---|---|---|
| ring measurement | 2.32 / 2.65 | 2.36 / 2.47 | 2.47 / 1.77 |
| pump, pfd and monitor presets | 0.38 / 0.57 | 0.24 / 0.29 | 0.39 / 0.31 |
| settling run | 11.4 (30,883) / 9.88 (30,832) | 12.2 (31,070) / 9.92 (30,909) | 9.05 (36,101) / 9.66 (30,722) |
| transistor run, late | 5.15 (9,292) / 4.58 (9,282) | 3.91 (9,282) / 4.65 (9,292) | 4.09 (9,293) / 4.97 (9,302) |
| transistor run, early | 5.28 (9,295) / 4.85 (9,295) | 3.95 (9,295) / 4.63 (9,295) | 4.12 (9,306) / 4.77 (9,295) |
| whole bench | 24.6 / 22.5 | 22.7 / 22.0 | 20.1 / 21.5 |

Against the clean-clone run of commit 583dc83 (wire 1 / wire 2): settle_ns 170 / 180, 230 / 215 and 132.5 / 142.5 (ff, wire 1 was 142); phase_offset_ps −13.26 / −15.67, −15.56 / −19.81 and −11.68 / −12.99 (ff, wire 1 was −10.9); model_error_pct 16.46 / 20.92, 18.95 / 24.49 and 13.72 / 17.28 (ff, wire 1 was 13.2); spur_dbc −57.54 / −56.78, −56.44 / −55.64 and −55.75 / −54.82, within 0.5 dB; power_mw 0.6465 / 0.6616, 0.5146 / 0.5301 and 0.6963 / 0.7056, within 0.1%. Only ff, wire 1 runs a different settling deck (4.06 ps guard step).

The CPU time of a settling-run iteration ranged from 4.8 ms (ff) to 6.6 ms (tt, ss) between the wire 1 runs with the machine's load, so steps and iterations are the figures to compare. The ff, wire 1 settling run now succeeds at the first attempt (the failure note on the settling run at ff), where the retry alone took 19.5 CPU minutes.

4. Held cells and the first fb edge. The settling run evaluated 506 devices, among them bias 91, pfd 146 with its kit flip-flops and gates, charge_pump 207 and loop_filter 48, and each transistor run 703, with ring_vco 53, quad_div 28, two clk_buf 16, fb_div 24 and quad_monitor 84 besides. With en, pre, pre_sel, the pump code and the monitor's select and code static, many of them never move: the bias core and its monitor mirror (74 devices; the settling run loads i_mon with a resistor) only set pg and enb, the filter's precharge logic (34) only holds its switches' gates, the pump's code inverters (10) only hold icpb0 to icpb4, and the monitor's select inverters, code drivers and ladder switch (19) only hold s0b to s2b, lg0 to lg5 and gsw. The bench now gives each such cell a held copy for the run (held_cells): the devices channel-connected to the ports that move (bias: i_cp, and i_mon where the monitor runs; loop_filter: vctrl), less the devices that only drive the named nets, with every gate net left undriven held by a source at the preset operating point. A device to be dropped that touches a kept net, or whose gate is not a static control, keeps its cell whole, and the bench says so. In the transistor runs each copy draws the dropped devices' supply current, read from one operating point of each whole cell beside its copy (tt, wire 1: 6.83 µA for the bias core, 0.84 µA for the monitor's drivers, 6 nA for the filter's logic), so that power_mw keeps it; the settling run's supply is ideal and needs none. The settling run holds bias, pump and filter (387 devices), the transistor runs bias, filter and monitor (593 devices). Each transistor run also closes on the fb edge 0.4 ns into the run, with the pfd enabled 0.3 ns ahead of it, instead of one fb period later with a 0.5 ns lead: the loop stood open for those 2.5 ns, and the two runs now share only their first 80 ps.

The ring measurement keeps every point. The nine coarse bands at mid control find the two that bracket 6.4 GHz, the three bands at ±0.1 V choose the band and centre the fine points, and the five fine points with the fb_div, pfd and monitor chain give the fit, gain, pump code, snapshot, delays and fb rise. Fewer coarse bands find the same bracket only where f(band) rises steadily (bands 12 and 16 differ by 1.7% at ss) and the guess keeps its rounding (10.506 at ff, wire 2), and the rings of one deck share their time steps, so a deck with fewer rings moves every frequency in the fourth digit. No ngspice option was tried beyond those of attempt 1: the others that bear on Newton iterations (reltol, abstol, vntol, gmin) loosen a tolerance or change the circuit.

Runs at tt, wire 1 (`python3 bench/loop.py --mode loop --corner tt --wire 1`, schematic), each against the one before: A before the change (commit fb45612); B with bias and filter held and the first fb edge; C also with the pump's code inverters held in both runs, the ring's enable inverter and the monitor's drivers in the transistor runs, and the static load priced for both runs; D the kept form, which prices no static load for the settling run, whose supply is ideal, and leaves the pump's inverters and the ring whole in the transistor runs: pricing them took 1.46 of the 2.69 million device-iterations of C's static-load operating points, against 0.81 million that their 12 devices saved.

| tt, wire 1 | A | B | C | D |
|---|---|---|---|---|
| settling run: devices, steps, iterations | 506, 30,883, 103,754 | 397, 30,883, 103,767 | 387, 30,902, 103,824 | 387, 30,902, 103,824 |
| transistor runs: devices; steps, late / early | 703; 9,292 / 9,295 | 612; 8,481 / 8,504 | 581; 8,481 / 8,504 | 593; 8,481 / 8,504 |
| transistor runs: iterations, late / early | 36,812 / 36,771 | 33,594 / 33,658 | 33,600 / 33,664 | 33,607 / 33,662 |
| whole bench: devices × iterations (millions) | 119.4 | 97.8 | 97.1 | 95.6 |
| CPU minutes: ring, presets, settling run | 2.50, 0.54, 13.1 | 2.97, 0.65, 9.75 | 2.03, 0.81, 8.80 | 1.63, 0.31, 5.60 |
| CPU minutes: late, early, whole bench | 4.82, 5.13, 26.1 | 4.47, 3.98, 21.8 | 2.62, 2.66, 16.9 | 3.43, 3.42, 14.4 |
| settle_ns, phase_offset_ps, model_error_pct | 170, −13.26, 16.47 | 170, −13.26, 16.47 | 170, −13.25, 16.46 | 170, −13.25, 16.46 |
| locked, spur_dbc, power_mw | 1, −57.53, 0.6483 | 1, −57.53, 0.6482 | 1, −57.54, 0.6482 | 1, −57.53, 0.6482 |
| error_gap_start_ps, vctrl_late_minus_early_mv | 39.97, 0.3905 | 40.00, 0.3904 | 40.00, 0.3901 | 40.00, 0.3905 |

Presets are the pump, pfd and monitor presets and the static-load operating points. A settling-run iteration took 7.6 ms in A and 3.2 ms in D with the machine's load, so devices × iterations is the figure to compare: D takes 20% fewer than A. At the rate of the clean-clone run of commit 221dc44 (22.3 CPU minutes for A's 119.4 million) D would take about 18 CPU minutes.

The kept form at the other corners (same command with --corner and --wire, schematic), against the clean-clone run of commit 221dc44, whose cells and bench are those of A, in brackets:

| Kept form | ss, wire 1 | ff, wire 1 | tt, wire 2 |
|---|---|---|---|
| locked, settle_ns | 1, 230 (1, 230) | 1, 142.5 (1, 142.5) | 1, 180 (1, 180) |
| phase_offset_ps | −15.55 (−15.56) | −11.84 (−11.84) | −15.68 (−15.68) |
| model_error_pct | 18.93 (18.94) | 13.70 (13.72) | 20.91 (20.92) |
| spur_dbc | −56.78 (−56.49) | −55.71 (−55.76) | −56.76 (−56.78) |
| power_mw | 0.5162 (0.5163) | 0.6985 (0.6985) | 0.6633 (0.6634) |
| settling run: steps, iterations | 31,071, 110,326 (31,070, 110,329) | 36,076, 114,330 (36,077, 114,170) | 30,860, 105,559 (30,861, 106,773) |
| transistor runs: steps, late / early | 8,470 / 8,483 (9,282 / 9,295) | 8,471 / 8,494 (9,293 / 9,306) | 8,471 / 8,484 (9,282 / 9,295) |
| CPU minutes: ring, presets, settling run | 1.52, 0.21, 6.10 | 2.56, 0.58, 9.57 | 2.33, 0.78, 8.72 |
| CPU minutes: late, early | 3.88, 3.87 | 4.56, 4.66 | 3.47, 3.57 |
| whole bench: CPU minutes | 15.6 (22.2) | 21.9 (25.4) | 18.9 (22.5) |
| whole bench: devices × iterations (millions) | 93.8 (117.8) | 103.0 (128.7) | 96.5 (119.9) |

The ss, wire 1 spur moved by 0.29 dB, which this attempt's tolerance of 0.3 dB admits. The transistor runs of that corner, run again with every cell whole from the same preset, read −56.78 dBc and 0.5162 mW, so the held cells do not move it; the first fb edge does, whose first phase errors lie 0.18 and 0.21 ps above those placed one fb period on. Kept.

Open: the bench stays over its 15-minute budget. It now takes 94 to 103 million device-iterations a run, 18 to 20 CPU minutes at the clean-clone run's rates; the settling run holds 42 to 46% of them at 104,000 to 114,000 iterations, and the two transistor runs 40 to 42% at 8,500 steps of 3.1 ps each, which the architecture's cycles and step fix.

# loop: split bench over its CPU budget

The architecture gives the split loop bench 15 CPU minutes a run. In the clean-clone sign-off run of commit 583dc83 it took 24.3 to 25.8, and about 33 at ff, wire 1, where the settling run stalled under trap and ran again with gear. Run by hand on this machine under load (tt, wire 1, before any change below), it took 26.4: ring measurement 2.5, pump and pfd presets 0.34, settling run 11.8 (30,883 steps), each transistor run 6.0 and 5.8 (10,368 and 10,358 steps).

Cause: BSIM-CMG evaluation is 80 to 90% of every run's analysis time, and ngspice's OSDI devices have no bypass, so a run costs its Newton iterations times its devices. The settling run (506 devices) needs 3.0 iterations an attempt over about 200 accepted and 25 rejected steps a reference cycle for 150 cycles, and each transistor run (703 devices) 4.0 iterations a step over 25 ns at the architecture's largest step of 3.1 ps. At the ten-cycle length and step the transistor runs alone come to about 10 CPU minutes, and the settling run to 11, so the budget cannot be met without shortening a run that the architecture fixes.

Three attempts, each measured against the run before it:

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

Open: the bench stays over its 15-minute budget by 5 to 10 CPU minutes a run. Closing the transistor runs on the first fb edge instead of the second would save about 800 of their 9,300 steps each, but the ten cycles alone take about 8,100 steps of 3.1 ps at four iterations a step, and the settling run about 104,000 iterations.

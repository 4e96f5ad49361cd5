CI's schedule
=============

CI is ``.ci/run`` on a clean clone with an empty HOME: it installs what the chip image lacks, builds the netlists and calls ``make check``. That target lints, synthesises and tests the logic (``make rtl``), prints ``signoff/pending``, and then runs the unit tests beside ``signoff run signoff/indaq.toml`` under ``make -j2``. The architecture's budgets table (CI row) allows the whole of it 30 minutes on 8 cores and 240 CPU minutes.

How signoff schedules
---------------------

``signoff run`` takes its checks one after another: lock, spec, goals, faults. The facts below are read from the run folders and logs of the clean-clone CI runs of commits f9825d0, 036611a and a28db12.

- The spec check starts one run for each bench and point that a row needs, in the order of the rows: the locked limits' rows first (ring, quad, model, loop, monitor, logic, reset, flow), then the configuration's own rows (the crossings and the charge rows). The order of the ``[[bench]]`` entries plays no part: they stand as ring, loop, reset, logic, flow, model, quad, monitor, and the runs started as ring, quad, model, loop, monitor, logic, reset, flow in all three runs.
- ``-j`` counts runs, not processes. It defaults to the machine's cores, and a command bench that starts two or three ngspice runs still takes one slot.
- The faults start when the spec check has ended. Each fault is planted in a copy and reruns its row at every corner and point as ``signoff run --only =spec --items=ROW -j N``, with N the run's ``-j`` divided by the number of faults and rounded down: ``-j 2`` for each of the three faults at the default of 8 (each fault's ``run.log.cmd``).

The run of commit a28db12
-------------------------

The clean-clone CI run of commit a28db12 took 1785.9 s of wall time and 177.3 CPU minutes (user 10475 s, system 164 s) on 8 cores with nothing else running. The spec check took 1188 s and the faults 589 s; the rest, from the pip check to the lock check, took 9 s. The unit tests, 646 of them, ended after 257 s beside the spec check. Times below are seconds from the start of the spec check, read from the files' times in each run folder; the CPU minutes are those that each command bench prints (``cpu_min``, or ``bench_cpu_min`` for the loop bench; the ring deck prints none).

.. list-table::
   :header-rows: 1
   :widths: 22 8 16 14 14 26

   * - Runs
     - Count
     - Started (s)
     - Wall a run (s)
     - CPU min a run
     - ngspice runs at once
   * - ring
     - 6
     - 0
     - 106 to 146
     - not printed
     - 1
   * - quad, with its crossing
     - 7
     - 0 to 112; 792
     - 58 to 81
     - 1.39 to 1.66
     - 2
   * - model, with its two crossings
     - 8
     - 114 to 160; 775, 816
     - 196 to 271
     - 2.98 to 3.93
     - 1
   * - loop (split)
     - 6
     - 184 to 356
     - 608 to 777
     - 9.35 to 12.1
     - 1; 2 in its transistor runs
   * - monitor
     - 6
     - 365 to 647
     - 107 to 143
     - 3.42 to 4.69
     - 3
   * - logic, reset
     - 2
     - 732, 756
     - 24, 0
     - not printed
     - 1
   * - flow
     - 1
     - 757
     - 431
     - 12.7
     - OpenROAD on 3 cores
   * - fault logic_bench: logic
     - 1
     - 1190
     - 14
     - not printed
     - 1
   * - fault band_overlap: ring, two at a time
     - 6
     - 1190, 1273, 1381
     - 81 to 111
     - not printed
     - 1
   * - fault bandwidth_low: model, two at a time
     - 6
     - 1190, 1398, 1589
     - 184 to 213
     - 3.07 to 3.55
     - 1

The critical path runs through the spec check's CPU and then through the pump fault's three rounds:

- 0 to 990 s: 7.2 to 9.4 processes ran on the eight cores on average. The spec check is bound by its CPU: its runs took about 147 CPU minutes (counting a minute of CPU for each minute of a ring run) and the unit tests 4, which is 1130 s of eight cores.
- 990 to 1188 s: the load fell to 2 to 4.5 processes while the ff loop runs (started at 353 and 356 s, ended at 1101 and 1133 s) and the flow ran. The flow is the last of the locked rows and started at 757 s, when a slot came free, so the spec check ended with it.
- 1189 to 1777 s: at ``-j 2`` a fault, the pump fault ran the model bench in three rounds of two (tt, ss, ff), each run one process from start to end. Four processes ran until the ring fault ended at 1471 s, two after it.

The eight cores stood idle for about 69 CPU minutes in all: 20 in the spec check's tail and 50 in the faults, from each run's CPU minutes spread over its wall time and one core for each ring, logic and unit test run.

Changes
-------

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Commit
     - Change
     - What shows that nothing else changed
   * - 39a22df
     - The model bench (``bench/model.py``) starts decks before it reads them, three ngspice runs at once: the ring table's two decks side by side, then the charge run beside the noise runs' pump, kick and V-to-I decks of every lock point. Each deck is read where the bench read it before, so its checks, notes and figures come in the same order; a deck read that differs from the one started ahead fails the bench, and a failed bench ends its runs.
     - ``signoff sim signoff/indaq.toml model --corner C --at wire=1 -j 1`` under ``taskset`` to one core, at tt (commit 39a22df) and at ss (commit 3325452, whose model bench differs only in two comments), which at ss runs the two cold crossings too: at tt, wire = 1, ss, wire = 1, and both crossings, the 25 figures equal the a28db12 run's to their printed digits, every note is the same but for the run folder's path, and the parameter file and the phase noise table are the same bytes. CPU minutes a run, before and after: 3.27 and 3.30 at tt; 3.32 and 3.11 at ss; 3.05 and 3.43, 3.02 and 3.11 at the crossings. tests/test_model_ahead.py holds the order, the width and the failures.
   * - e07bf33
     - ``make check`` runs ``signoff run -j 9`` (``SIGNOFF_JOBS``), so that each of the three faults reruns its row three runs at a time, in two rounds.
     - every row, corner, point and fault is run as before

From the deck times of the a28db12 run, a model run with three decks at once takes 85 to 105 s on free cores: 35 to 49 s to the charge run (probe, ring table, pump, dividers, pfd, the charge run's operating point), then 48 to 58 s for the charge run beside the noise decks, then the cold start. The runs' wall was 184 to 271 s; the longest, tt at wire = 2, ran one pump noise deck twice (source stepping found no operating point, gmin stepping did), and that deck now runs beside the others too.

Expected after, by arithmetic from the measured times of the a28db12 run:

- spec check: still bound by its CPU, about 1190 s. The model runs' extra processes fall in the part of the check that is already full.
- faults: two rounds of three model runs beside two rounds of three ring runs, 6 to 12 processes on 8 cores. Their 29 CPU minutes (six model runs of 3.07 to 3.55, six ring runs of at most their 81 to 111 s of wall) fill eight cores for 220 s, and two model runs one after the other take at least 180 s: about 220 to 260 s in all, against 589 s.
- whole ``.ci/run``: about 9 + 1190 + 240 = 1440 s, 24 minutes, with the same 177 CPU minutes.

A bench added to the spec check adds its CPU over eight cores: one of 2 CPU minutes a run at six points, as the vctrl window detector's is planned, adds about 12 CPU minutes and 90 s of wall, and 8 CPU minutes more in the monitor bench would add 60 s. With those, CI would come to about 26.5 minutes and 200 CPU minutes.

Budget
------

The architecture's budgets table sets CPU minutes a run; the figures are the a28db12 run's.

.. list-table::
   :header-rows: 1
   :widths: 20 14 30 36

   * - Bench
     - Budget (CPU min a run)
     - In the a28db12 run
     - State
   * - loop (split)
     - 15
     - 9.35 to 12.1
     - met in CI (9.51 to 12.8 in the release run of commit 6a37170); 14.9 to 22.9 in ``signoff sim`` runs on a loaded machine
   * - model
     - 5
     - 2.98 to 3.93 (3.07 to 3.55 under the pump fault)
     - met
   * - quad
     - 5
     - 1.39 to 1.66
     - met
   * - monitor
     - 5
     - 3.42 to 4.69
     - met
   * - ring
     - 2
     - not printed; 81 to 117 s of wall a run alone or two at a time under the ring fault
     - not measured as CPU time
   * - whole of CI
     - 30 minutes, 240 CPU minutes
     - 29.8 minutes, 177.3 CPU minutes
     - met, with 0.2 minutes to spare before this change

The run of commit 4084ba1
-------------------------

After the changes above, with the window bench, the logic bench's drift case, the monitor's longer settle and the corrected gain count added, the clean-clone CI run of commit 4084ba1 took 1500.7 s of wall time (25.0 minutes) and 190.2 CPU minutes (user 11,247 s, system 166 s) on 8 cores with nothing else running: the spec check 1279 s, the faults 208 s, and 772 unit tests in 426 s beside the spec check. SIGNOFF PASS. The release run of commit 6a37170 (the same code, ``signoff run --release -j 9`` in that clone) repeated its figures; its CPU minutes a run were loop 9.51 to 12.8, model 2.76 to 3.62, monitor 3.38 to 3.65, quad 1.26 to 1.49, window 1.72 to 2.36 and flow 13.6.

The unit tests
--------------

The 646 unit tests took 208 s on one core alone (``pytest --durations``, commit a28db12) and 257 s beside the spec check. Six groups of them take 85% of the time, each because it runs a bench or a simulator from end to end:

.. list-table::
   :header-rows: 1
   :widths: 50 12 38

   * - Test
     - Time (s)
     - What runs
   * - test_loop_behavioural.py, its fixture
     - 86.6
     - the split loop bench three times on behavioural stand-ins: as built, with the pump reversed, and in full mode
   * - test_ring_bench.py, four fixtures
     - 33.2
     - the ring deck in ngspice on stand-in cells
   * - test_rnm_blocks.py::test_verilator_runs_the_blocks_as_icarus
     - 29.1
     - Verilator builds and runs the real-number blocks
   * - test_monitor_sequence.py, two tests
     - 13.5
     - mon_seq with the monitor's stand-in codes
   * - test_stop_time.py, the loop ring measurement twice
     - 8.9
     - the loop bench's ring deck, whole and cut short
   * - test_quad_bench.py, its fixture
     - 5.7
     - the quad bench on stand-ins

None was shortened: a shorter run checks less. Beside the full spec check their 3.5 to 4.3 CPU minutes cost about 30 s of wall.

Left as it was
--------------

- The ``[[bench]]`` order in ``signoff/indaq.toml``: signoff does not start runs in that order, and the rows' order is locked.
- The flow's three cores: the detailed router's result may depend on its thread count. The flow runs last, in the spec check's tail, where the cores are free, and a wider flow could end the spec check at most 55 s sooner (the last loop run ended at 1133 s); it was not tried.
- The unit tests stay beside the sign-off run under ``make -j2``, so that the verdict stays the last line.
- In the split loop bench (``bench/loop.py``), the charge run (36 to 45 s of wall) could run beside the settling run, whose preset it does not read: about 40 s less wall a loop run, and up to 40 s off the spec check's tail, where the ff loop runs end it. That file belongs to the vctrl window detector's work, so it was left as it is.

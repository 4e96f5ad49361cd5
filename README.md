# INDAQ

INDAQ is a quadrature clock PLL for the PHY of a wide stacked-memory interface. From a 300 to 400 MHz reference it delivers clk and clkq at 1.2 to 1.6 GHz, a quarter of the 4.8 to 6.4 Gb/s lane rate, with clkq 90° behind clk. It is an integer-N charge-pump loop with a feedback ratio of 16, designed as schematics on the ASAP7 predictive FinFET kit at 0.7 V ±5% from 0 to 105 °C, with its calibration logic in SystemVerilog.

A three-stage current-starved ring with 32 switched-capacitor bands runs at 4.8 to 6.4 GHz. A reset-free Johnson counter of two true single-phase clocked (TSPC) flip-flops divides it by 4. Both flip-flops take the same ring edge, so clk and clkq change one ring period apart whatever the ring's duty cycle. A second TSPC Johnson counter divides clk by 4 into the feedback clock. A PFD of two kit flip-flops, each of its four outputs driven by an inverter sized to its load, drives a charge pump with source-side switches and matched switching charge into a passive second-order filter, so the locked loop sits within a few picoseconds of the reference. Before the loop closes, the logic indaq_ctrl picks the band by counting ring periods against the reference, measures the ring's gain on the half of the control window that holds the lock point, corrects it by where on that half the loop will lock, and sets the pump current from it and the reference setting, so that the bandwidth stays inside 15 to 30 MHz. The ring's V-to-I reaches its stages through 1:2 mirrors, which keeps its noise low at the bottom of the control window, where the loop's jitter is worst.

```
            +-----+ up/dn  +----+ vctrl +------------+  ro  +----------+ qi +-------+ clk
 ref ------>| pfd |------->| cp |---+-->|  ring_vco  |----->| quad_div |--->|clk_buf|--+--> 100 fF
        +-->|     |        +----+   |   | 32 bands   |      |  TSPC /4 |--->|clk_buf|--|--> clkq, 100 fF
        |   +-----+                 |   +------------+      +----------+ qq +-------+  |
        |                      loop_filter   ^ band                                    |
        |   fb   +--------+  R, C1, C2, pre  | icp, pre, en              quad_monitor <-+
        +--------| fb_div |<--------------------------------------- clk (dummy on clkq)
                 | TSPC /4|          indaq_ctrl (SystemVerilog: ref_clk, clk and clkq domains)
                 +--------+          bias: unit currents for cp and monitor
```

## Results

The figures below are the worst over tt, ss and ff at wire = 1 and wire = 2, from the release run of commit 6a37170 (`signoff run signoff/indaq.toml --release` on the schematic netlists), whose code and configuration equal those of the clean-clone CI run of commit 4084ba1 (`.ci/run` with an empty HOME, SIGNOFF PASS). The datasheet (doc/datasheet.rst) gives every row at each corner and wire load, generated from that run.

| Row | Limit | Worst | Bench |
|---|---|---|---|
| Ring, lowest band at 0.20 V / highest band at vdd − 0.20 V (GHz) | ≤ 4.8 / ≥ 6.4 | 4.226 / 7.419 | ring |
| Smallest band overlap (%) | ≥ 5 | 11.48 | ring |
| clk-to-clkq error, 30 mismatch seeds (°) | ≤ 4 | 1.06 | quad |
| Duty cycle, 30 mismatch seeds (%) | 48 to 52 | 49.55 to 50.46 | quad |
| Monitor reading against measured skew (°) | ≤ 1.5 | 0.9401 | monitor |
| Closed-loop bandwidth (MHz) | 15 to 30 | 20.54 to 25.67 | model |
| Phase margin (°) | ≥ 55 | 66.86 | model |
| Integrated jitter, estimate (ps) | ≤ 5 (stretch ≤ 4) | 3.038 | model |
| Cold start at 300 and 400 MHz | locks (stretch ≤ 1.5 µs) | locks, 1.45 µs (1.503 at ff, wire = 1) | model |
| Net charge a cycle at zero phase error (fC), own rows | −0.1 to +0.1 | −0.0699 to +0.049 | model |
| vctrl window detector: thresholds inside the window beyond 3σ (mV), gap beyond a 150 mV band step (mV), disturbance of vctrl (mV), own rows | ≥ 10, ≥ 0, ≤ 0.2 | 18.73, 25.99, 0.00298 | window |
| Closed loop on transistors | locks | locks | loop |
| Reference spur (dBc) | ≤ −35 | −56.28 | loop |
| Power at tt, analog blocks (mW) | ≤ 13 | 0.8874 | loop |
| Model against the settling run (%) | ≤ 20 | 5.671 | loop |
| Logic: setup slack, slow / hold slack, fast (ps); route violations | ≥ 0 / ≥ 0; 0 | 18.5 / 13.8; 0 | flow |
| Logic bench: failures in 11 cases; reset test: unknown outputs | 0; 0 | 0; 0 | logic, reset |

The split loop locks within 3.7 ps of the reference at every corner and wire load. With the logic's flow estimate of 0.696 mW the IP draws 1.57 mW at tt. The own rows at ss, 0 °C hold the bandwidth at 19.75 to 24.78 MHz with the passives at 0.8. While locked, the logic follows temperature and supply drift by stepping the band, and the model's drift case holds lock and the control window from 0 °C, 0.665 V to 105 °C, 0.735 V and back. The stretch row lock_time reads 1.503 µs at ff, wire = 1, over its 1.5 µs; stretch rows gate nothing. The items still open are in `signoff/pending` with their reasons: three of the architecture's own budgets, each after three recorded attempts (the monitor filter's 25 ns, the gain at the lock point against ±8%, the pfd's edges against 1 ps), and one `tool:` row. The split loop bench took 9.5 to 12.8 CPU minutes a run in the release run, within its 15. The planted faults band_overlap, bandwidth_low and logic_bench are each caught.

## Use

```
make loop CORNER=tt
make check
```

`make loop CORNER=tt` builds the netlists and runs the loop bench's split at the typical corner outside the sign-off tool and says what it does at each step: it measures the ring and presets the band and vctrl, settles the pump's bias, closes the loop on the transistor bias, PFD, pump and filter with a behavioural ring and dividers fitted to the ring just measured, runs the whole transistor deck twice for ten reference cycles from the settled state, and prints its figures. It takes 14 to 22 CPU minutes; its two transistor runs go side by side.

`make check` builds the netlists, lints and synthesises the logic (`make rtl`), prints `signoff/pending`, and runs the unit tests beside `signoff run signoff/indaq.toml -j 9` over every corner and wire load; the unit tests print when they end. It is the project's test command and what `.ci/run` calls. doc/ci.rst gives CI's sequence, its critical path and its time against the budget.

| Target | What it does |
|---|---|
| `make rtl` | Verilator lint, Yosys synthesis against the kit's Liberty, the logic's ideal-clock bench and the reset test |
| `make model`, `make logic` | build the real-number model in Icarus and lint it in Verilator; run the logic bench |
| `make flow` | the logic through the kit's OpenROAD flow at its slow and fast Liberty, as the flow bench runs it in CI, 13.5 to 22 CPU minutes on three cores |
| `make model-params` | regenerate model/indaq_params_tt.txt from the model bench at tt |
| `make loop-full CORNER=tt WIRE=1` | the whole transistor loop at one corner, about two CPU hours |
| `make quad CORNER=tt WIRE=1` | the quad bench at one corner outside the sign-off tool, about 4 CPU minutes |
| `make window CORNER=tt WIRE=1` | the window bench at one corner outside the sign-off tool: vc_window's thresholds under 30 mismatch seeds and its kick on vctrl, about 2 CPU minutes |
| `make monitor CORNER=tt WIRE=1` | the monitor bench at one corner outside the sign-off tool, about 4 CPU minutes; `make monitor-full` runs its whole transistor decks, about 75 CPU minutes at tt, and `make monitor-agreement` writes the two side by side into doc/monitor_agreement.rst |
| `make monitor-settle` | quad_monitor's filter settling after a select step at tt, ss and ff and both wire loads, against mon_seq's settle |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst) |
| `make ring-drift` | the ring drift study, without band tracking and with it, about 20 minutes a wire load on two cores; `make plot-ring-drift` draws doc/ring_drift.png from it |
| `make band-cover` | the band search (the RTL in Icarus) and the band tracking rule over 4.8 to 6.4 GHz on the ring tables of the last whole `signoff run`, across the seam between band 15 and band 16 |
| `make plots`, `make plot-phase-noise` | redraw the plots in doc/ from the last whole `signoff run` |
| `make results-table RUN="..."` | write the datasheet's results table (doc/results.rst) from the last whole `signoff run` |

`signoff` is the project's sign-off tool, and the project needs it: it is installed on the chip image with ngspice, xschem, Icarus, Verilator, Yosys and the ASAP7 kit. Its last line is the verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, the device symbols and the kit cell symbols |
| spice/ | the analog top, indaq_pll |
| rtl/ | the calibration logic indaq_ctrl, one module a file |
| model/ | the real-number SystemVerilog model, the Python loop and noise budgets, the parameter file and the model comparison |
| tb/ | the logic bench, the reset test and the cold start |
| bench/ | the ring deck, the loop and model bench, the quad bench, the monitor bench and the window bench |
| indaq/ | measurement code used by the benches and the seeded mismatch generator |
| scripts/ | netlist post-processing, synthesis and plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, model reference, design review, CI's schedule, design failure notes and plots |
| tests/ | unit tests, cases and fault patches |

`make` netlists every cell into build/cells/ and adds 0.15 fF × wire from every signal net to ground, in each leaf and in the top.

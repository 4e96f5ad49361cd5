# INDAQ

INDAQ is a quadrature clock PLL for the PHY of a wide stacked-memory interface. From a 300 to 400 MHz reference it delivers clk and clkq at 1.2 to 1.6 GHz, a quarter of the 4.8 to 6.4 Gb/s lane rate, with clkq 90° behind clk. It is an integer-N charge-pump loop with a feedback ratio of 16, designed as schematics on the ASAP7 predictive FinFET kit at 0.7 V ±5% from 0 to 105 °C, with its calibration logic in SystemVerilog.

A three-stage current-starved ring with 32 switched-capacitor bands runs at 4.8 to 6.4 GHz. A reset-free Johnson counter of two true single-phase clocked (TSPC) flip-flops divides it by 4. Both flip-flops take the same ring edge, so clk and clkq change one ring period apart whatever the ring's duty cycle. A second TSPC Johnson counter divides clk by 4 into the feedback clock. A PFD of two kit flip-flops drives a charge pump with source-side switches into a passive second-order filter. Before the loop closes, the logic indaq_ctrl picks the band by counting ring periods against the reference, measures the ring's gain in that band and sets the pump current from it and the reference setting, so that the bandwidth stays inside 15 to 30 MHz.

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

Every figure below comes from a whole `signoff run` of commit 583dc83, run by `.ci/run` on a clean clone with an empty HOME, on the schematic netlists; each cell gives wire = 1 / wire = 2 (nominal and doubled wire loads). The model rows are from the model bench (block measurements of the schematic at the corner, then the Python loop budget and the real-number model); the loop rows are from the split loop bench (settling run with a behavioural ring and dividers, two ten-cycle runs of the whole transistor deck). Limits are the specification's. At ff, wire = 1 the loop figures were printed by the bench but not judged in that run, because the bench's note quoted ngspice's message from a stalled first settling run; the following commit names the log instead, and its whole run is CI's.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest band at vctrl = 0.20 V (GHz) | at most 4.8 | 3.014 / 3.006 | 2.309 / 2.303 | 4.236 / 4.224 | ring |
| Highest band at vctrl = vdd − 0.20 V (GHz) | at least 6.4 | 10.38 / 10.09 | 7.629 / 7.417 | 14.21 / 13.83 | ring |
| Smallest overlap of adjacent bands (%) | at least 5 | 18 / 17.3 | 12 / 11.5 | 20.7 / 17.8 | ring |
| Lowest closed-loop bandwidth (MHz) | at least 15 | 16.59 / 16 | 20.32 / 17.21 | 15.84 / 16.65 | model |
| Highest closed-loop bandwidth (MHz) | at most 30 | 28.97 / 29.25 | 27.49 / 28.28 | 27.84 / 28.73 | model |
| Lowest phase margin (°) | at least 55 | 67.5 / 67.4 | 66.1 / 65.6 | 66.9 / 66.7 | model |
| Cold start locks at 300 and 400 MHz (1 = yes) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | model |
| Lock from cold start (µs), stretch | at most 1.5 | 1.45 / 1.45 | 1.45 / 1.45 | 1.4 / 1.45 | model |
| Closed loop locks on transistors (1 = yes) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | loop |
| Reference spur at the ring output (dBc) | at most −35 | −57.6 / −56.8 | −56 / −55.6 | −56 / −55.1 | loop |
| Supply power, locked at 6.4 GHz (mW) | at most 13 at tt | 0.647 / 0.662 | 0.515 / 0.53 | 0.696 / 0.706 | loop |
| Model against the settling run (%) | at most 20 | 16.5 / 20.9 | 18.9 / 24.5 | 13.2 / 17.3 | loop |
| Settling within 1 ps of the static offset after a 100 ps step (ns) |  | 170 / 180 | 230 / 215 | 142 / 142 | loop |
| Static phase offset, fb − ref (ps) |  | −13.3 / −15.7 | −15.6 / −19.8 | −10.9 / −13 | loop |

The logic bench ran 10 cases with 0 failures, and the reset test left 0 outputs unknown. The rows still open (quadrature, duty cycle, monitor, jitter, the logic's flow, and the model comparison) are listed in `signoff/pending` with their reasons; the planted faults band_overlap, bandwidth_low and logic_bench were each caught.

The whole transistor loop (`make loop-full`, commit bbdc759, whose cells are those of this commit, wire = 1) locks at tt, ss and ff in 162 to 178 CPU minutes a corner; the datasheet gives its figures.

The datasheet (doc/datasheet.rst) gives each block's design, the calibration sequence, the register map, the model's equations and the full tables.

## Use

```
make loop CORNER=tt
make check
```

`make loop CORNER=tt` builds the netlists and runs the loop bench's split at the typical corner outside the sign-off tool and says what it does at each step: it measures the ring and presets the band and vctrl, settles the pump's bias, closes the loop on the transistor bias, PFD, pump and filter with a behavioural ring and dividers fitted to the ring just measured, runs the whole transistor deck twice for ten reference cycles from the settled state, and prints its figures. It takes about 17 minutes of wall time and 20 to 25 CPU minutes; its two transistor runs go side by side.

`make check` builds the netlists, lints and synthesises the logic (`make rtl`), prints `signoff/pending`, and runs the unit tests beside `signoff run signoff/indaq.toml` over every corner and wire load; the unit tests print when they end. It is the project's test command and what `.ci/run` calls.

| Target | What it does |
|---|---|
| `make rtl` | Verilator lint, Yosys synthesis against the kit's Liberty, the logic's ideal-clock bench and the reset test |
| `make model`, `make logic` | build the real-number model in Icarus and lint it in Verilator; run the logic bench |
| `make model-params` | regenerate model/indaq_params_tt.txt from the model bench at tt |
| `make loop-full CORNER=tt WIRE=1` | the whole transistor loop at one corner, about two CPU hours |
| `make quad CORNER=tt WIRE=1` | the quad bench at one corner outside the sign-off tool, about 4 CPU minutes |
| `make monitor CORNER=tt WIRE=1` | the monitor bench at one corner, outside CI, about 80 CPU minutes |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst) |
| `make ring-drift` | the ring drift study |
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
| bench/ | the ring deck, the loop and model bench, the quad bench and the monitor bench |
| indaq/ | measurement code used by the benches and the seeded mismatch generator |
| scripts/ | netlist post-processing, synthesis and plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, model reference, design review, design failure notes and plots |
| tests/ | unit tests, cases and fault patches |

`make` netlists every cell into build/cells/ and adds 0.15 fF × wire from every signal net to ground, in each leaf and in the top.

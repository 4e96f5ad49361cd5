# INDAQ

INDAQ is a quadrature clock PLL for the PHY of a wide stacked-memory interface. From a 300 to 400 MHz reference it delivers clk and clkq at 1.2 to 1.6 GHz, a quarter of the 4.8 to 6.4 Gb/s lane rate, with clkq 90° behind clk. It is an integer-N charge-pump loop with a feedback ratio of 16, designed as schematics on the ASAP7 predictive FinFET kit at 0.7 V ±5% from 0 to 105 °C.

A three-stage current-starved ring with 32 switched-capacitor bands runs at 4.8 to 6.4 GHz. A reset-free Johnson counter of two true single-phase clocked (TSPC) flip-flops divides it by 4. Both flip-flops take the same ring edge, so clk and clkq change one ring period apart whatever the ring's duty cycle. A second TSPC Johnson counter divides clk by 4 into the feedback clock. A PFD of two kit flip-flops drives a charge pump with source-side switches into a passive second-order filter.

```
            +-----+ up/dn  +----+ vctrl +------------+  ro  +----------+ qi +-------+ clk
 ref ------>| pfd |------->| cp |---+-->|  ring_vco  |----->| quad_div |--->|clk_buf|--+--> 100 fF
        +-->|     |        +----+   |   | 32 bands   |      |  TSPC /4 |--->|clk_buf|--|--> clkq, 100 fF
        |   +-----+                 |   +------------+      +----------+ qq +-------+  |
        |                      loop_filter   ^ band                                    |
        |   fb   +--------+  R, C1, C2, pre  | icp, pre, en              quad_monitor <-+
        +--------| fb_div |<--------------------------------------- clk (dummy on clkq)
                 | TSPC /4|
                 +--------+          bias: unit currents for cp and monitor
```

## Results

The figures come from the schematic netlists (wire = 1 is the nominal wire load, wire = 2 doubles it). The ring rows come from the ring bench in a whole `signoff run` of this commit; the loop figures come from `signoff sim signoff/indaq.toml loop --at wire=1` on the same netlists; the wire 2 loop runs were not run in this session, and CI runs them. The datasheet gives each block's design and the full table.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| ring_low, lowest band at 0.20 V (GHz) | at most 4.8 | 3.01 / 3.01 | 2.31 / 2.30 | 4.24 / 4.22 | ring bench, wire 1 / 2 |
| ring_high, highest band at vdd − 0.20 V (GHz) | at least 6.4 | 10.37 / 10.09 | 7.63 / 7.42 | 14.21 / 13.82 | ring bench, wire 1 / 2 |
| band_overlap (%) | at least 5 | 17.9 / 17.1 | 12.0 / 11.4 | 20.6 / 17.7 | ring bench, wire 1 / 2 |

| Loop figure, wire 1 | tt | ss | ff |
|---|---|---|---|
| locked (1 = yes) | 1 | 1 | 1 |
| settle_ns | 272.5 | 327.5 | 147.5 |
| phase_offset_ps | -13.6 | -19.1 | -11.1 |
| spur_dbc | -58.1 | -54.1 | -57.3 |
| power_mw | 0.64 | 0.51 | 0.688 |
| devices | 697 | 697 | 697 |
| time_steps | 186071 | 186077 | 186071 |
| cpu_min | 69.8 | 67 | 73.3 |

The loop locks at tt, ss and ff with wire = 1 (rows lock_tt, lock, spur and power); the lock transient at tt is in doc/lock_tt.png.

Every other row of the specification is open and listed in `signoff/pending`: the quad and monitor benches, the model, the logic and its flow are not built yet.

## Use

```
make netlists && signoff sim signoff/indaq.toml loop --corner tt --at wire=1
make check
```

The first command builds the netlists, closes the loop on transistors at the typical corner and prints its figures; it takes about an hour on one core. The second runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/indaq.toml` over every corner; it is the project's test command and what `.ci/run` calls.

`signoff` is the project's sign-off tool, and the project needs it: it is installed on the chip image with ngspice, xschem and the ASAP7 kit. Its last line is the verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, the device symbols and the kit cell symbols |
| spice/ | the analog top, indaq_pll |
| bench/ | the ring deck and the loop bench |
| indaq/ | measurement code used by the benches |
| scripts/ | netlist post-processing and plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failure notes and plots |
| tests/ | unit tests, cases and fault patches |

`make` netlists every cell into build/cells/ and adds 0.15 fF × wire from every signal net to ground, in each leaf and in the top.

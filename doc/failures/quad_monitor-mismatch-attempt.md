# quad_monitor: filter load, selector mismatch and comparator level under mismatch

This is the third attempt on the monitor row, after the gain fix of quad_monitor: difference gain above 4/T and the diagnosis of quad_monitor: duty readings differ under mismatch. It removes the gain error and most of the selector mismatch; the comparator's offset, which moves with the level under mismatch, is the largest term left.

## Method

The error before quantization comes from held-selection runs: each of the four selections held, the filter preset near its level, clk and clkq from the kit buffers and clk_buf with 100 fF each, as the monitor bench drives them. Each run is 28 clock periods; the mean of the net that drives R1 over the last 16 gives the level, and a second run preset at that level solves the filter's fixed point. With the four means m, the reading is 256 (m000 − m011 + 2 (m110 − m111)) in 360/1024° units, against the rising-edge skew measured at the monitor's inputs. Seed 2 is the monitor bench's mismatch draw; the new devices come after the old ones in the netlist, so the old devices keep their draws, scaled by the fin count.

The error splits into the gain of the difference reading (its slope between −10° and +10° over 1), the offset (the error at zero skew), and two mismatch terms of seed 2 at +10°: the duty leg (the doubled duty term less the clocks' duty difference, against the nominal) and the difference reading's shift from the nominal line.

## Cause

Gain. R1 loads the XNOR output directly. Its current follows the filter's ripple, whose phase at each gate edge follows the skew, and the 1-fin pull-up of the gate cannot hold its edges against it: at ss, wire 1, the gate's rising output edge moved 4.1% faster than the skew and its falling edge 3.7% of the skew the other way. With R1 fed through an ideal follower, both moved exactly with the skew, so the gate itself and its inputs are not the cause.

Duty leg. The 1-fin first-level selectors carry 18 mV of threshold sigma. A rising-delay difference between ta0 and ta1 enters the reading three times, once through the difference readings and twice through the duty term.

Comparator. With fout forced through the filter's last section at ss, wire 1, the threshold of seed 2 sits 2.1 LSB further above its code at code 57 than at code 26, against 0.43 LSB without mismatch. The input pair's mismatch gives an offset that does not move with the level; the latch's, referred to the input, moves with the input common mode. The full bench saw this term as codes above the held means: at seed 2, +10°, 58 and 26 where the means were 55.1 and 25.4.

## Change

| Devices | Was | Now | Reason |
|---|---|---|---|
| Nbf1p, Nbf1n, Nbf2p, Nbf2n | none | 3 and 8 fins | inverter pair between the XNOR output (now yg) and R1, so the filter's current no longer moves the gate's edges; y still carries R1 alone |
| ta0, ta1, tb0, tb1, tb2, all four devices each | 1 fin | 4 fins | half the mismatch |
| Nic, Nicp, Niq, Niqp | 4 fins | 12 fins | a fast clkb under the 4-fin tb1; with 4 fins the offset went to −1.4° at ss |
| Ns0, Ns1, Ns2 | 1 fin | 4 fins | the 4-fin enables' gate kicks moved s0b, which enables ta0's n-device and ta1's p-device, for a −0.2° duty term |
| Nclp, Ncln, Ncpp, Ncpn | 2 fins | 8 fins | half the latch mismatch |

The ports, the one XOR gate, the ladder, mon_seq and its formula are unchanged. The clk-alone reading at zero skew moved from code 41 to 32 at ss, the centre of the self-test's window.

## Results before quantization

Held-selection runs, schematic, degrees; before is commit fb45612, after is this change.

| Corner, wire | | Gain | Offset | −10° | +10° | Seed 2, +10° | Duty leg | Difference |
|---|---|---|---|---|---|---|---|---|
| ss, 1 | before | +7.3% | +0.24 | −0.48 | +0.97 | +1.33 | +0.93 | −0.57 |
| | after | +0.9% | −0.09 | −0.19 | −0.01 | −0.07 | +0.16 | −0.22 |
| tt, 1 | before | +5.0% | +0.06 | −0.43 | +0.56 | +0.94 | +0.71 | −0.33 |
| | after | +0.4% | −0.14 | −0.19 | −0.10 | −0.05 | +0.07 | −0.02 |
| ff, 1 | before | +3.7% | −0.03 | −0.41 | +0.34 | +0.50 | +0.47 | −0.31 |
| | after | +0.3% | −0.17 | −0.20 | −0.13 | −0.09 | +0.08 | −0.04 |
| ss, 2 | before | +9.3% | +0.03 | −0.90 | +0.96 | +1.65 | +1.44 | −0.74 |
| | after | +0.9% | −0.11 | −0.16 | −0.05 | +0.02 | +0.22 | −0.19 |

The comparator term is not in this table. Each run took 8.6 to 13.8 CPU minutes for its 32 ngspice runs.

## Input load

Ideal 20 ps edges at 1.6 GHz, tt, wire 1: the rising-edge charge on clk or clkq is 2.32 to 2.49 fF over all eight sel codes and with en low (was 0.81 to 0.85 fF), and clk and clkq differ by at most 3.5% in any state. Driven as in the monitor bench, through clk_buf with 100 fF, the load moves the clk and clkq edges by 0.23 ps, sel moves them by at most 0.007 ps, and clk and clkq differ by at most 0.009 ps (0.005°) in any state.

## Monitor bench

`signoff sim signoff/indaq.toml monitor --corner ss`, `tt` and `ff` with the split bench at commit b4233b4 merged, schematic; each ran wire 1 and wire 2.

| Corner | Wire | error_deg | Worst case | cpu_min |
|---|---|---|---|---|
| ss | 1 | 0.855 | seed 2, −10° | 6.34 |
| ss | 2 | 0.929 | seed 2, +10° | 7.11 |
| tt | 1 | 0.869 | seed 2, −10° | 5.55 |
| tt | 2 | 0.919 | seed 2, +10° | 5.16 |
| ff | 1 | 0.525 | seed 2, −10° | 5.15 |
| ff | 2 | no value | | |

The row is met at every run that gave a value. At ff, wire 2, the bench stopped on run A of seed 3 at +10°, sel 110: its fit of the gate's output resistance from three period means gave −54 Ω, outside 300 Ω to 100 kΩ, where every other fit of that run gave 630 to 675 Ω. The buffer's own output resistance is about 650 Ω at ff, so three period means whose currents barely differ leave the fit to numerical noise; the row stays unmeasured there until the bench's fit holds for a driver this strong.

Left open: the comparator's level-dependent offset under mismatch is the largest term left. Between codes 22 and 50, where the difference readings of seed 2 fall at ±10° after the change, the forced-level runs at ss, wire 1 give 2.05 LSB of spread before it and 1.43 LSB after, about 0.5° of reading at ±10°; the 8-fin latch is the only comparator change made. The bench runs took 5.2 to 7.1 CPU minutes, above the budget of 5.

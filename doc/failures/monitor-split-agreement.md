# monitor bench: split and full bench differ by a code on seed 2

The split monitor bench (`signoff sim`, schematic) read every reading of the full bench's runs at ss, wire 1 (48 readings) and tt, wire 2 (48), and of its runs without mismatch at ff, wire 1, but not five readings of mismatch seed 2, each one code higher:

| Run | Case | Codes 000 011 110 111, full bench | split | Error (°), full bench | split |
|---|---|---|---|---|---|
| tt, wire 1 | seed 2, +10° | 56 24 41 41 | 56 25 42 41 | 1.268 | 1.631 |
| ff, wire 1 | seed 2, −10° | 21 54 39 38 | 22 54 39 39 | −0.876 | −1.224 |
| ff, wire 1 | seed 2, +10° | 54 22 39 38 | 54 23 39 38 | 1.969 | 1.621 |

The full bench's figures at tt and ff, wire 1 come from fresh runs of these cases with the full bench of commit fb45612 (now `--mode full`), those at ss and at tt, wire 2 from its runs at commit fd75f5c.

Cause: the step of 4 ps that both benches take at 1.6 GHz. The levels the split gives its filter are right for that step: a whole-transistor run of one selection held for 45 ns settled fout within 0.005 mV of run A's predicted level at ff (seed 2, −10°, sel 000 and 111) and within 0.06 mV at tt, wire 1 (zero skew, sel 011 and 111, before each reading's mean took its own selection's output resistance). But the gate's mean moves with the step by more than these readings' margins. At tt, wire 1, seed 2, +10°:

| Bench and largest step | Codes 000 011 110 111 | Measured skew (°) | Error (°) |
|---|---|---|---|
| full, 4 ps | 56 24 41 41 | +9.982 | +1.268 |
| full, 2 ps | 56 24 42 41 | +9.969 | +1.984 |
| split, run A at 4 ps | 56 25 42 41 | +9.970 | +1.631 |
| split, run A at 2 ps | 56 24 42 41 | +9.967 | +1.986 |

Run A at 2 ps raised that case's four levels by 0.04 to 0.26 mV. At ff the clkq-alone reading of seed 2 at −10° read 38 with run B at the full bench's 4 ps and xtrtol = 3, and 39 at 25 to 100 ps: its level sits at the comparator's threshold.

Open: at tt, wire 1 the split's two differences move error_deg by 0.363° against the 0.35° it was to hold. The full bench's own figure there moves by 0.72° between 4 and 2 ps, so the row's figure at tt, wire 1 (1.268 from the full bench, met) is a product of the step; at 2 ps both benches miss. Run A at 2 ps costs about 40% more than at 4 ps (about 0.7 CPU minutes a run), which the split's budget does not hold with the machine as loaded as it was for these runs.

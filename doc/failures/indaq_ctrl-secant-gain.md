# indaq_ctrl: pump current from the whole window's secant gain, bandwidth below 15 MHz

The logic counted ring periods at 0.3 and 0.7 × vdd and set icp from the difference, the ring's secant gain over the whole control window. At ss, 0 °C with the passives at 0.8 the model bench's lowest bandwidth was 13.47 MHz against at least 15 (`signoff sim signoff/indaq.toml model --corner ss --at temp=0 --at rscale=0.8 --at cscale=0.8`, wire 1, commit 97419c4, schematic): band 14 at 400 MHz locks at 0.212 V, where the ring's gain is 2.89 GHz/V, 0.59 of the secant of 4.88 GHz/V behind its gain count of 208, and icp 8 gives a 9.7 MHz crossover. At tt, ss and ff, wires 1 and 2, the lowest bandwidth was 15.84 MHz, a margin of 5.6%.

Cause: the V-to-I's gain falls towards its floor near 0.20 V, and cold and small passives each flatten the curve further. A lock point near the floor sees a gain far below the secant across the whole window, and one near the top a gain above it; the plan's ±8% for the gain at the lock point against the secant held nowhere.

Fix: the gain step counts at 0.5 × vdd and then at 0.3 × vdd when the kept band's count at mid control was above 256 (the lock point lies below mid), otherwise at 0.7 × vdd, and returns to 0.5 × vdd; D is twice the difference, so the icp rule and the gain register keep their scale. Calibration keeps its length: in the ideal-clock bench (`make rtl`) every state is entered at the same reference cycle as before. The half window takes in less of the flat part, so the lowest ratio of the gain at the lock point to the secant rises, but lock points just below mid now see a gain above their half's secant, so the crossover aim moved from 16.9 to 16.3 MHz (K = 1,957,700) to keep the highest bandwidth under 30 MHz. The cal_fail floor stays at D < 134 on the doubled difference, a gain below 0.49 per volt of Kvco/f on the half that holds the lock point; the weakest half in use reads 152 (ss, wire 2, and ss, 0 °C with the passives at 0.8).

The ratio of the gain at the lock point to the secant behind icp, over every band and reference that the model bench evaluates (model/calibration.py on the parameter files of the runs below):

| Run | Whole window (before) | Half window (after) |
|---|---|---|
| tt, wire 1 | 0.74 to 1.16 | 0.80 to 1.16 |
| tt, wire 2 | 0.70 to 1.17 | 0.77 to 1.16 |
| ss, wire 1 | 0.87 to 1.10 | 0.90 to 1.16 |
| ss, wire 2 | 0.75 to 1.13 | 0.81 to 1.17 |
| ff, wire 1 | 0.69 to 1.16 | 0.76 to 1.17 |
| ff, wire 2 | 0.72 to 1.16 | 0.80 to 1.17 |
| ss, 0 °C, passives 0.8, wire 1 | 0.59 to 1.24 | 0.70 to 1.28 |
| ss, 0 °C, passives 0.8, wire 2 | 0.59 to 1.23 | 0.70 to 1.28 |

Where a band's mid count is within one count of 256 the logic may take either half, so the model bench evaluates both there; the cold start at 400 MHz at ss, 0 °C with the passives at 0.8 took the lower half for band 12, whose model count is 256.

Model bench, schematic, before (commit 97419c4) and after (commit 5a4af3d), `signoff sim signoff/indaq.toml model --corner C --at wire=W` one run at a time, and `--corner ss --at temp=0 --at rscale=0.8 --at cscale=0.8` for the crossing (both wire loads after, wire 1 before):

| Run | bw_min_mhz before / after | bw_max_mhz before / after | pm_min_deg before / after | lock_us before / after | band / icp at 300 and 400 MHz after |
|---|---|---|---|---|---|
| tt, wire 1 | 16.59 / 17.31 | 28.97 / 26.93 | 67.5 / 68.09 | 1.45 / 1.397 | 11 / 15, 21 / 9 |
| tt, wire 2 | 16.00 / 16.62 | 29.25 / 26.47 | 67.43 / 68.33 | 1.45 / 1.45 | 11 / 10, 21 / 6 |
| ss, wire 1 | 20.32 / 20.32 | 27.49 / 27.42 | 66.12 / 66.24 | 1.45 / 1.45 | 22 / 25, 29 / 15 |
| ss, wire 2 | 17.21 / 17.77 | 28.28 / 28.29 | 65.62 / 65.83 | 1.45 / 1.45 | 22 / 21, 29 / 13 |
| ff, wire 1 | 15.84 / 16.93 | 27.84 / 27.43 | 66.9 / 67.3 | 1.397 / 1.45 | 0 / 14, 10 / 3 |
| ff, wire 2 | 16.65 / 18.16 | 28.73 / 27.31 | 66.71 / 67.1 | 1.45 / 1.45 | 0 / 9, 11 / 6 |
| ss, 0 °C, passives 0.8, wire 1 | 13.47 / 15.45 | 29.99 / 28.97 | 65.49 / 66.78 | 1.397 / 1.45 | 4 / 23, 12 / 14 |
| ss, 0 °C, passives 0.8, wire 2 | not run / 15.33 | not run / 29.29 | not run / 65.95 | not run / 1.45 | 4 / 23, 13 / 13 |

lock_us moves by one 16-cycle lock window between runs (419 or 435 reference cycles at 300 MHz); the loop closes at the same cycle as before. Each model bench run took 2.1 to 2.7 CPU minutes.

The ratio still spans 0.70 to 1.28 at the crossing against the plan's ±8%; the bandwidth rows are met with the aim above, not by the gain estimate alone.

## Three attempts against the plan's ±8%

The ring_vco cells changed after commit 5a4af3d, so the attempts are compared on the parameter files of the model bench in the clean-clone CI run of commit 036611a, whose cells are those of this work, and, for ss, 0 °C with the passives at 0.8 and wire 2, of `signoff sim signoff/indaq.toml model --corner ss --at temp=0 --at rscale=0.8 --at cscale=0.8 --at wire=2` at commit e84e6d9. Each figure is model/calibration.py over every band and reference that the model bench evaluates (both halves where a band's mid count is within one count of the threshold): the ring's gain at the lock point against the gain that the count behind icp stands for.

1. The half window that holds the lock point (above, built in commit d0c6b04).
2. The lower half only when the band's mid count is above 264 rather than 256, so that lock points just below mid use the upper half. It removes most of the high end but none of the low end, which comes from lock points near 0.20 V. Not built: it misses ±8%, and the architecture fixes the threshold at 256.
3. The lower half's count corrected by the predicted lock point (gain_corr in the logic, `corrected_gain` in the model, built). The logic knows e = mid count − 1024 over the 64-cycle window and the half's difference d/2, so x = e/(d/2) is the lock point's distance below mid in half windows. Over every run the ratio on the lower half falls from about 1.25 at x = 0 to 0.75 at x = 1, so the count behind icp is d_eff = d + d/4 − e, which is d × (1.25 − 0.5 x) and needs no divider; the upper half's ratio stays within 0.93 to 1.07 and passes uncorrected. The shape is the best of a grid of a × d − c × e (a from 1.19 to 1.31, c from 0.81 to 1.13, steps the logic takes as shifts), scored by the worst ratio over all nine runs. It is registered beside the gain register at the end of the tap count, so icp_calc's divider path and calibration's length are unchanged; the gain register keeps the bare count.

| Run | 1: half window | 2: threshold 264 | 3: corrected |
|---|---|---|---|
| tt, wire 1 | 0.83 to 1.17 | 0.83 to 1.14 | 0.93 to 1.12 |
| tt, wire 2 | 0.78 to 1.15 | 0.78 to 1.15 | 0.95 to 1.11 |
| ss, wire 1 | 0.89 to 1.16 | 0.89 to 1.02 | 0.93 to 1.12 |
| ss, wire 2 | 0.85 to 1.15 | 0.85 to 1.05 | 0.90 to 1.11 |
| ff, wire 1 | 0.76 to 1.17 | 0.76 to 1.13 | 0.94 to 1.11 |
| ff, wire 2 | 0.81 to 1.17 | 0.81 to 1.14 | 0.95 to 1.10 |
| ss, 0 °C, wire 1 | 0.80 to 1.21 | 0.80 to 1.18 | 0.96 to 1.10 |
| ss, 0 °C, passives 0.8, wire 1 | 0.73 to 1.28 | 0.73 to 1.07 | 0.93 to 1.12 |
| ss, 0 °C, passives 0.8, wire 2 | 0.70 to 1.29 | 0.70 to 1.07 | 0.90 to 1.12 |
| all | 0.70 to 1.29 | 0.70 to 1.18 | 0.90 to 1.12 |

Attempt 3 is the best figure, 0.90 to 1.12, and it is kept: the bandwidth's spread narrows at every run and no row is lost (table below). The crossover aim stays at 16.3 MHz.

Why ±8% is out of reach with the counts that the gain step takes: a correction by the predicted lock point can only be a function of x, and at the same x the ratio differs between runs by more than ±8% allows (1.17 from end to end). On the bare lower half, lock points at x = 0.92 to 0.93 read 0.70 (ss, 0 °C, passives 0.8, wire 2, band 9 at 325 MHz, 0.211 V) and 0.89 (ss, wire 1, band 29 at 375 MHz), a factor of 1.26; near x = 0 they read 1.12 (ss, wire 2) and 1.29 (ss, 0 °C, passives 0.8, wire 2), a factor of 1.16. Cold and small passives flatten the V-to-I near its floor further than any other run, and neither count tells the logic so. A third count at the other tap, with the lock point and gain from the quadratic through the three counts, reads 0.83 to 1.16 on the same files (the V-to-I's curve near 0.20 V is not a parabola over the window), and it would add 72 reference cycles to calibration, 0.24 µs at 300 MHz, past the stretch row's 1.5 µs. What remains is the design review's other fix for finding 26, a V-to-I that holds its gain within 8% of the secant down to 0.20 V, a ring_vco change outside this work.

Model bench with attempt 3, schematic, `signoff sim signoff/indaq.toml model --corner C --at temp=T --at rscale=R --at cscale=R --at wire=W -j 1` at commit a0a0904 (the cells of commit 036611a), at the corner's own temperature and passives and at the crossings' own, one run at a time, against the clean-clone CI run of commit 036611a (before; ss, 0 °C with the passives at 0.8, wire 2, from the run at commit e84e6d9 above):

| Run | bw_min_mhz before / after | bw_max_mhz before / after | pm_min_deg before / after | lock_us before / after | jitter_ps before / after | band / icp at 300 and 400 MHz after | cpu_min after |
|---|---|---|---|---|---|---|---|
| tt, wire 1 | 17.83 / 20.54 | 27.04 / 24.99 | 68.01 / 68.57 | 1.45 / 1.45 | 3.074 / 2.831 | 11 / 9, 21 / 5 | 3.05 |
| tt, wire 2 | 16.97 / 21.12 | 26.24 / 25.03 | 68.3 / 68.54 | 1.45 / 1.45 | 3.464 / 2.992 | 11 / 10, 21 / 6 | 3.58 |
| ss, wire 1 | 19.64 / 21.27 | 27.76 / 25.54 | 66.1 / 67.26 | 1.45 / 1.45 | 2.553 / 2.525 | 22 / 19, 29 / 10 | 3.08 |
| ss, wire 2 | 18.74 / 20.83 | 27.18 / 25.67 | 66.22 / 66.87 | 1.45 / 1.45 | 3.037 / 3.037 | 22 / 17, 29 / 12 | 2.91 |
| ff, wire 1 | 16.78 / 21.65 | 27.55 / 25.56 | 66.74 / 67.55 | 1.503 / 1.503 | 3.019 / 2.513 | 0 / 9, 10 / 3 | 2.72 |
| ff, wire 2 | 17.92 / 21.03 | 26.79 / 25.06 | 67.17 / 67.57 | 1.45 / 1.45 | 2.784 / 2.458 | 0 / 9, 11 / 2 | 2.76 |
| ss, 0 °C, wire 1 | 17.12 / 22.02 | 28.31 / 25.76 | 65.92 / 67.22 | 1.45 / 1.45 | 2.77 / 2.542 | 23 / 13, 30 / 8 | 2.96 |
| ss, 0 °C, passives 0.8, wire 1 | 15.97 / 19.75 | 29.12 / 24.78 | 66.94 / 67.46 | 1.45 / 1.45 | 2.974 / 2.678 | 4 / 17, 12 / 8 | 2.92 |
| ss, 0 °C, passives 0.8, wire 2 | 15.42 / 19.88 | 30.21 / 25.64 | 66.12 / 67.3 | 1.45 / 1.45 | 2.975 / 2.651 | 4 / 13, 13 / 9 | 2.83 |

CPU minutes are the bench's own cpu_min, on a machine shared with other runs. With attempt 1, ss, 0 °C with the passives at 0.8 and wire 2 reads bw_max_mhz 30.21 against at most 30; the own rows at that crossing run at wire 1 only, so CI did not see it. Attempt 3 reads 25.64 there. Every run's cold start locks at 300 and 400 MHz with no cal_fail, at the same lock_us as before, and charge_fc moves only where the charge run's pump code moved (ss, wire 1: +0.048 to +0.043 fC; ff, wire 2: −0.042 to −0.039 fC; ss, 0 °C with the passives at 0.8, wire 2: +0.057 to +0.045 fC). The jitter estimate falls or holds: the lock points near 0.20 V, where the worst lies at most runs, now get more pump current.

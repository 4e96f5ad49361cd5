# pfd: the four output edges cross 2 to 7 ps apart

The architecture's cell table asks the pfd's four outputs up, upb, dn and dnb to cross within 1 ps. With each output's driver sized to its load in the pump (the failure note on the static phase offset) they crossed 1.85 to 2.61 ps apart where a pulse starts and 3.59 to 6.88 ps apart where it ends, and the charge rows that the alignment serves were met.

Cause: the splitter nodes that drive the outputs were loaded unequally, 17 fins on the dn side (ad: the dnb driver's 15 and the latch's 2; bd: the dn driver's 8, the latch's 2 and a 7-fin dummy) against 14 on the up side, through the same splitter devices, so dn and dnb lagged up and upb by about 1.5 ps. Where a pulse ends, each pass-gate path (bu to up, bd to dn) also lags its inverter path (au to upb, ad to dnb), by 1.4 ps on the up side and 2.6 ps on the dn side at tt, wire 1.

The model bench's charge run now prints the spread as a note (edge_spread in indaq/measure.py): over its last four pulses, the latest minus the earliest of the four outputs' crossings of vdd/2 where a pulse starts (up and dn rising, upb and dnb falling) and where it ends. The figures below were read the same way from the charge runs' waveforms before the note was added. The attempts were measured on the charge run's own deck from the model bench runs at commit a0a0904 (tt, wire 1; ss and ff, wire 2, each corner with its own temperature and passives), with the pfd netlist replaced and the run started from the same cleared state, outside sign-off; each took 35 to 60 CPU seconds. charge_fc is the net charge a reference cycle at zero phase error, against ±0.1 fC (own rows charge_low and charge_high).

| Attempt | tt, wire 1: start / end (ps), charge (fC) | ss, wire 2 | ff, wire 2 |
|---|---|---|---|
| 1: drivers sized to their loads (built before) | 2.02 / 4.05, −0.004 | 2.61 / 6.88, +0.062 | 1.85 / 3.59, −0.039 |
| 2: up side's splitter nodes loaded as the dn side's, 17 fins | 0.69 / 2.59, −0.005 | 1.31 / 5.35, +0.065 | 0.91 / 2.54, −0.044 |
| 2b: as 2, and the up and dn drivers' nmos one fin wider | 0.78 / 0.97, −0.092 | 1.48 / 2.56, −0.031 | 1.00 / 0.98, −0.125 |
| 3: as 2, and the dn driver's nmos one fin wider (built) | 0.69 / 1.58, −0.030 | 1.48 / 3.16, +0.049 | 1.00 / 1.33, −0.063 |

Attempt 2 gives au a dummy of 3 pmos and 2 nmos fins (was 1 and 1) and bu one of 2 and 1, so that every splitter node carries 17 fins; the up side then starts its pulses with the dn side's. Attempt 2b also speeds the pulse's end on the pass-gate paths and reaches 1 ps at tt and ff, but it moves up's falling edge, which turns the up switch off, and the charge at ff, wire 2 reaches −0.125 fC, so it is recorded and not kept. Attempt 3 speeds only dn's end, with the 7-fin dummy on bd cut to 6 to keep its 17 fins; dn drives the gates of the pump's dummy devices on the dn source nodes, so charge_fc moves by −0.013 to −0.026 fC against attempt 1. A further fin on a driver moves one of the pump's main switches, which is what the charge rows hold; the pump's switching charge is matched to the present edges, so closing the last 0.5 to 2 ps where a pulse ends needs the pump matched again at the same time.

After (attempt 3), the model bench (`signoff sim signoff/indaq.toml model`, schematic):

| Run | edge spread, start / end (ps) | charge_fc | bw_min_mhz | bw_max_mhz | pm_min_deg | jitter_ps | cold_locked | lock_us | loop_delay_ps | pfd_reset_ps | cpu_min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, wire 1 | 0.69 / 1.58 | -0.02947 | 20.54 | 24.99 | 68.57 | 2.831 | 1 | 1.45 | 185.3 | 59.68 | 3.19 |
| tt, wire 2 | 1.32 / 1.99 | -0.01744 | 21.12 | 25.03 | 68.54 | 2.992 | 1 | 1.45 | 200.1 | 62.22 | 3.81 |
| ss, wire 2 | 1.48 / 3.16 | 0.04903 | 20.83 | 25.67 | 66.86 | 3.038 | 1 | 1.45 | 271.5 | 89.13 | 3.06 |
| ff, wire 2 | 1.00 / 1.33 | -0.06321 | 21.03 | 25.06 | 67.56 | 2.458 | 1 | 1.45 | 155.8 | 46 | 2.89 |
| ss, wire 1 | 0.55 / 2.56 | 0.0253 | 21.27 | 25.55 | 67.26 | 2.526 | 1 | 1.45 | 249.9 | 85.23 | 3.09 |
| ff, wire 1 | 0.60 / 1.07 | -0.0699 | 21.65 | 25.56 | 67.55 | 2.513 | 1 | 1.503 | 145.4 | 44.32 | 2.68 |

The runs are `--corner tt --at temp=25 --at rscale=1 --at cscale=1 --at wire=1,2`, `--corner ss --at temp=105 --at rscale=1.2 --at cscale=1.2 --at wire=2` and `--corner ff --at temp=0 --at rscale=0.8 --at cscale=0.8 --at wire=2`, and ss and ff at wire = 1 the same way, one at a time with `-j 1`, on the pfd of this fix and the logic of commit a0a0904; cpu_min is the bench's own, on a machine shared with other runs. Against the same logic with the pfd before (commit a0a0904), bw_min_mhz, bw_max_mhz, pm_min_deg, jitter_ps and lock_us at tt are unchanged at both wire loads; the loop delay grows by 0.9 ps, and charge_fc moves from −0.0035 to −0.0295 fC at wire = 1 and from +0.0009 to −0.0174 fC at wire = 2. Where a pulse starts the spread is under 1 ps at tt, ss and ff, wire = 1, 1.00 ps at ff, wire = 2, and over it at tt and ss, wire = 2; where a pulse ends it is over 1 ps at every run. Over the six runs it is 0.55 to 1.48 ps where a pulse starts and 1.07 to 3.16 ps where it ends. charge_fc stays within −0.070 to +0.049 fC over tt, ss and ff at both wire loads, inside the charge rows' ±0.1 fC but past their aim of ±0.05 fC at ff (−0.063 and −0.070). The model bench at the crossings, the split loop bench and the whole transistor loop (`make loop-full`) were not run on this pfd here.

# vc_window: the high threshold under mismatch at ss

With 64-fin input pairs, 64-fin rvt mirrors and a 1-fin current source under the second stage, the window bench at ss, wire 1 gave a high threshold of 0.423 to 0.492 V over the 30 seeds (sigma 13.6 mV), against at most 0.455 V; seed 27 read 0.492 V. The low threshold's sigma was 5.4 mV.

Cause: seed 27 draws −47 mV on the 1-fin load of the high comparator's second stage, which then sinks about four times its current. The first stage must pull its output some 70 mV further to balance it, and at 105 °C the single FinFETs of the first stage give it a gain of only about 1.5, so the input moves by most of that.

Fix: the input pairs and mirrors are two stacked 64-fin devices, which doubles their output resistance and puts 1.6 mV of sigma on each, the second stage is two stacked 32-fin devices, and its load is four stacked 4-fin devices (4.5 mV of sigma instead of 18). The bench at ss, wire 1 now gives 0.423 to 0.443 V (sigma 4.66 mV) for the high threshold and 0.227 to 0.241 V (sigma 2.83 mV) for the low one.

Runs: `python3 bench/window.py --corner ss --cells CELLS` with the netlists of the two cuts, wire 1, outside sign-off.

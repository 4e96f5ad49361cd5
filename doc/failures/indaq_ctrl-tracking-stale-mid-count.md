# indaq_ctrl: band tracking compared candidates with a stale mid count and skipped three bands

Band tracking as first written compared each candidate band's count at 0.5 × vdd with the present band's count kept from calibration. In the logic bench's drift case (calibration at 300 MHz, 0 °C, 0.665 V, band 11; the model's ring then 11% faster over 12,000 reference cycles and back; `vvp` of tb/logic_tb.sv with `+case=drift` on model/indaq_params_tt.txt, a working state before commit 6b6845e, not committed) the first step went from band 11 to band 8 at a drift of +8.4%, and the second, on the way back at +1.1%, from band 8 to band 11: three codes each time, about 11% of frequency, where one band step was due.

Cause: tracking acts after drift. When vctrl reaches a threshold the ring has moved by about (lock point − threshold) × Kvco/f since calibration, 8% here, more than one band step of 3 to 5%. A candidate one band slower, counted now, still reads faster than the present band's count from calibration, so the rule passed over it, and over the next, and took the third.

Fix: a tracking step first counts the present band again at 0.5 × vdd (state 11, 77 reference cycles), keeps that count as the present band's mid count, and compares each candidate with it (state 12). Both counts are taken within 77 cycles of each other, so the drift between them is below 0.03% at the rate of the drift case. With a ring table that does not move, as in the band search's coverage check on the ring tables, the present band's count is the one calibration kept and the rule picks the same band as before. On the same case the step went from band 11 to band 10 (commit 6b6845e).

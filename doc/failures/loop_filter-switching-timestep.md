# loop_filter: transient stops when the ladder switches

Transients stopped with "timestep too small" 44 ps after pre rose or pre_sel changed, at tt with method trap (precharge deck in the design run folder, schematic, wire 1), while the same step passed at ss.
Cause: the select decode used kit NAND3xp33 and the switch drivers had 8 n and 12 p fins on about 1700 fins of head, foot and bypass gates. The extracted kit cells carry milliohm parasitic resistors on femtofarad nodes, and the fast, heavy switching made the trap step collapse there.
Fix: the decode is built from the cell's own FinFET gates, and the drivers of the ladder switches have 3 n and 4 p fins, so the ladder turns on over about 100 ps. Every precharge, select and turn-off case then runs at tt, ss, ff, ss at 0 °C and ff at 105 °C, wire 1 and 2.

# loop_filter: precharge 1.6 mV off the tap at ss

A 900 Ω ladder with stacked rvt head and foot switches of 256 and 192 fins, and a 96 + 96-fin lvt gate from each tap onto the C1 node, left vctrl 1.0 to 1.6 mV from the tap 20 ns after a 0.4 × vdd step at ss (105 °C, rscale and cscale 1.2), and its taps sat at 0.303, 0.494 and 0.685 of vdd (precharge deck in the design run folder, schematic, wire 1).
Cause: the rvt switches measured about 190 Ω in all at ss against 126 Ω at tt, which lengthened the source resistance and pulled the 0.7 tap down by 2%; vctrl followed C1 only through R, with a further 2.7 ns time constant.
Fix: the head and foot are lvt, two of 480 and two of 352 fins (about 15 Ω each at tt), the tap gates have 128 + 128 fins, the end resistors take 240 Ω·rscale, and a 16 + 16-fin gate shorts R while pre is high. The same runs give at most 0.05 mV at 20 ns and taps within 0.005 × vdd of 0.3, 0.5 and 0.7 at every corner.

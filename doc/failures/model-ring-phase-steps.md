# model: ring phase lagging the filter's steps

The first ring_vco_rnm held the frequency of the last vctrl update until the next one, with a trapezoid over the step. A 100 ps phase step at 400 MHz (model/agreement_top.sv, band 18, icp 6, the typical stand-in parameters) moved by 1.7 ps between filter steps of 1 mV and of 0.05 mV, and by 0.4 ps at 0.25 mV, so the error fell only in proportion to the step: the edges were scheduled on a frequency that the next update had already left.
Cause: vctrl moves by up to 0.2 mV a picosecond while the pump is on, and an edge scheduled on the old frequency is not moved when the update comes after it.
Fix: the filter publishes dvctrl/dt with vctrl, the ring takes its frequency as linear in time between updates and places each edge at the root of a quadratic. The same runs now differ by 0.08 ps between 1 mV and 0.05 mV steps and by 0.13 ps at 4 mV; the filter keeps 1 mV.

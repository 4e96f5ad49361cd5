# indaq_ctrl: clk-domain flip-flops left unknown by a reset held from time zero

The first ideal-clock bench started with rst_n declared low. At 400 MHz the loop never locked: the lock output was X, so the calibration ran to lock detect and lock never rose.
Cause: a variable initialised in its declaration changes before the processes start, so no `negedge rst_n` event reached the asynchronous resets. The ref_clk flip-flops still reset on the first ref_clk edge with rst_n low, but clk does not run during reset (en is low), so the clk-domain Gray counter and watchdog never saw rst_n low and kept X, since X + 1 stays X. In silicon an asynchronous reset acts on its level, so only simulation is affected.
Fix: every bench drives rst_n from X to 0 after 1 ps, an edge that the reset sees. The reset test does the same and counts outputs left unknown; the RTL itself was right.

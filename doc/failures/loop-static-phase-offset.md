# loop: static phase offset from the pfd and pump

The split loop bench locked with fb 11 to 21 ps early at every corner (−13.24 ps at tt, −15.56 ps at ss and −11.35 ps at ff, wire 1; −15.69, −19.83 and −12.96 ps at wire 2; `signoff sim` of commit 4332d7f), and the model, which had no such term, missed model_agreement with 24.5% at ss, wire 2.
Cause: with ref and fb in phase the pfd and pump put +0.34 fC a reference cycle into vctrl (the charge run, tt, wire 1, icp 8, 0.35 V), which the loop cancels by running dn about 13 ps longer. Two parts made it. The pfd's four outputs came from equal 3/2-fin inverters into loads of 52 fins (dnb), 39 (up), 32 (upb) and 24 (dn), and each output splitter's inverter, whose rising output starts a pulse, lagged its pass gate by 4.4 ps; the dn switch's gate (nor of dnb) was on 6.9 ps less than the up switch's gate (nand of up). With the timing aligned, +0.27 fC remained from the switched source nodes: after each pulse the up side's source node gives more charge to vctrl through its mirror than the dn side's takes from it.
Fix: in the pfd, each output's driver is sized to its load (15 fins for dnb, 12 for up, 10 for upb, 8 for dn), gate loads of 2 and 7 fins even the splitter nodes au and bd with their partners, and the splitter inverters' pmos has 4 fins, so each splitter's two nodes cross within 1 ps at tt. In the pump, a pmos gate of 1.25 fins a unit (20, 1, 3, 5, 10 and 20 fins) on each dn source node matches its switching charge with the up side's. The charge run then reads −0.046 to +0.075 fC over tt, ss and ff, wire 1 and 2, icp 0 to 20 and 0.25 to 0.45 V, against ±0.1 fC.
Attempts (charge run, tt, wire 1, icp 8, 0.35 V, outside sign-off): the sized drivers with the even splitter loads alone gave +0.37 fC and the splitter pmos alone +0.29 fC, both together +0.27 fC; on top of both, dn switch nor pull-ups 1.5 and 2 times wider gave +0.20 and +0.13 fC, off nmos devices on the dn source nodes of one fin a unit +0.19 fC, and pmos gates of one fin a unit +0.05 fC (+0.10 fC at ss, wire 2).
After: the split loop bench locks with fb −4.42 to +2.29 ps from ref and model_error_pct 1.95 to 4.81% (`signoff sim` at tt, ss and ff, wire 1 and 2; the datasheet's section on the static phase offset gives each run).

The four output edges still crossed 2 to 7 ps apart after this fix, against the architecture's 1 ps; the failure note on the pfd's edge spread continues from here.

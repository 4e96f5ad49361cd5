INDAQ datasheet
===============

INDAQ is an integer-N charge-pump PLL that makes the quadrature clocks clk and clkq at 1.2 to 1.6 GHz from a 300 to 400 MHz reference, for the PHY of a wide stacked-memory interface. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V ±5% from 0 to 105 °C. Every figure here comes from the schematic netlists with estimated wire loads of 0.15 fF a net (wire = 1), or with those loads doubled (wire = 2), and names the run that made it.

Operation
---------

A three-stage current-starved ring runs at 16 times the reference. band[4:0] selects one of 32 bands, and vctrl tunes within the band. A reset-free Johnson counter of two TSPC flip-flops, both clocked by the same rising ring edge, divides the ring by 4, so clk and clkq change one ring period apart whatever the ring's duty cycle. clk_buf drives each output into 100 fF. fb_div divides clk by 4 and returns it to the PFD, where it is compared with the reference. The PFD drives a charge pump of (16 + icp) µA into a passive second-order filter. Before the loop is closed, vctrl is precharged from a ladder tap and the band and pump current are set; the calibration logic that chooses them is not built yet, and the benches preset them.

Ports of indaq_pll
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V ±5%
   * - ref
     - in
     - reference clock, 300 to 400 MHz
   * - clk, clkq
     - out
     - quadrature clocks, clkq 90° behind clk, 100 fF load each
   * - en
     - in
     - enables the bias and the ring; low holds the ring stopped with ro high
   * - band[4:0]
     - in
     - ring band; band[4] doubles the starving current, band[3:0] remove binary capacitors
   * - icp[4:0]
     - in
     - pump current (16 + icp) µA at tt
   * - pre, pre_sel[1:0]
     - in
     - precharge of vctrl to 0.3 (00), 0.5 (01) or 0.7 (1x) of vdd while pre is high
   * - pfd_en
     - in
     - low holds both PFD flip-flops reset
   * - mon_en, mon_sel[2:0], mon_code[5:0], mon_strobe
     - in
     - quadrature monitor controls
   * - mon_out
     - out
     - monitor comparator output

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Cell
     - Design
     - Devices
   * - bias
     - An amplifier forces 0.4 × vdd across a resistor of the loop filter's type, so the unit current follows vdd/R and R·Icp follows vdd alone. i_cp sources 8 µA and i_mon 4 µA; en low turns both off.
     - 91 FinFETs, 4 R, 1 C
   * - ring_vco
     - Three starved stages with stacked slvt starving devices. A V-to-I of vctrl plus a resistive floor that carries most of the current keeps the ring above 2 GHz at vctrl = 0. band[4] adds a 15-fin copy of the 16-fin diode (31:16). Each stage node carries 10 fF fixed and 1, 2, 4 and 8 fF switched in by PMOS switches while their bit is 0.
     - 53 FinFETs, 2 R, 15 C
   * - quad_div
     - Two identical TSPC flip-flops on the rising ring edge, D1 = QB2 and D2 = Q1, each followed by a matched output inverter. Each output carries a copy of the other output's load.
     - 28 FinFETs
   * - clk_buf
     - Four inverters of 4, 10, 24/20 and 64 fins. The third stage is skewed to cancel the flip-flop's early rising edge.
     - 8 FinFETs
   * - fb_div
     - An input inverter on clk, an identical dummy on clkq, and a two-flop TSPC Johnson counter.
     - 24 FinFETs
   * - pfd
     - Two kit DFFASRHQNx1 flip-flops behind matched input buffers, with a delayed reset through kit cells, and complementary outputs aligned by weak latches.
     - 32 FinFETs, 11 kit cells
   * - charge_pump
     - Up and down legs of (16 + icp) units from i_cp, with source-side switches gated by nand(up, icp[k]) and nor(dnb, icpb[k]) and dummy switches on the complements. A replica branch and a symmetric OTA, whose one high-impedance node is vbp on 1 pF, hold the up current equal to the down current at the replica's vctrl.
     - 207 FinFETs, 12 R, 2 C
   * - loop_filter
     - R = 15 kΩ·rscale and C1 = 5 pF·cscale in series, C2 = 125 fF·cscale. While pre is high a transmission gate puts the chosen tap of a resistor ladder onto the C1 node and a second gate shorts R, so both capacitors settle together; the ladder's head and foot switches cut its current while pre is low.
     - 48 FinFETs, 5 R, 2 C
   * - quad_monitor
     - First cut: matched complements of clk and clkq, a two-level selector into one XNOR gate, a two-section RC filter, a 6-bit R-2R reference over 0.375 to 0.621 × vdd and a clocked comparator.
     - 84 FinFETs, 16 R, 3 C

Results
-------

The ring rows below come from the ring bench in a whole ``signoff run`` of the committed netlists, on the schematic, at wire = 1 and wire = 2. The plot shows the band table of the same runs at wire = 1.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Row (wire = 1 / wire = 2)
     - Limit
     - tt
     - ss
     - ff
   * - Lowest band at vctrl = 0.20 V (GHz)
     - at most 4.8
     - 3.014 / 3.006
     - 2.309 / 2.303
     - 4.236 / 4.224
   * - Highest band at vctrl = vdd − 0.20 V (GHz)
     - at least 6.4
     - 10.37 / 10.09
     - 7.627 / 7.418
     - 14.21 / 13.82
   * - Smallest overlap of adjacent bands (%)
     - at least 5
     - 17.9 / 17.1
     - 12.0 / 11.4
     - 20.6 / 17.7

.. image:: ring_bands.png

The closed loop on transistors is run by the loop bench: the ring is measured at the corner to preset the band, vctrl and icp, the whole transistor deck then runs with the reference at 400 MHz through a kit buffer, the loop closes 32 reference cycles after en with fb 100 ps late, and it runs 150 reference cycles more. The table gives the loop bench's figures from ``signoff sim signoff/indaq.toml loop --at wire=1`` on the committed netlists, schematic. The wire = 2 loop runs were not run in this session; CI runs them. Each run takes about 70 minutes of one core, over the 30-minute mark of the specification. The limits are: locked, spur at most −35 dBc, power at most 13 mW at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Loop figure, wire = 1
     - tt
     - ss
     - ff
   * - locked (1 = yes)
     - 1
     - 1
     - 1
   * - settle_ns
     - 272.5
     - 327.5
     - 147.5
   * - phase_offset_ps
     - -13.6
     - -19.1
     - -11.1
   * - spur_dbc
     - -58.1
     - -54.1
     - -57.3
   * - power_mw
     - 0.64
     - 0.51
     - 0.688
   * - devices
     - 697
     - 697
     - 697
   * - time_steps
     - 186071
     - 186077
     - 186071
   * - cpu_min
     - 69.8
     - 67
     - 73.3

.. image:: lock_tt.png

At tt the phase error first grows to about 300 ps because the pump's up current is low until its bias settles, about 190 ns after en; this is listed as pump_bias_start.

The remaining rows of the specification have no bench yet and are listed in ``signoff/pending``.

Limitations
-----------

The logic, the real-number model, the quad and monitor benches and their rows are not built yet; ``signoff/pending`` lists each with its reason. A band kept at calibration can leave the control window when temperature and supply move together after lock; the measurement and the proposed band tracking are in the ring drift note.

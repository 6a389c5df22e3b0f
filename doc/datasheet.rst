.. ==============================================================================
.. datasheet.rst  Filcount column datasheet
.. ==============================================================================

===============================
Filcount photon-counting column
===============================

1 Design
========

Filcount is one column of a photon-counting SPAD image sensor on IHP SG13G2.
Each pixel counts SPAD events in the analogue domain with a charge-transfer
amplifier (CTA). Every avalanche lets the CTA follower M5 charge the gated
node between it and the discharge device M6, and that charge comes from the
counter capacitor C_T, so the counter node C falls by one step an event:

   ΔV_C = [C_P·(V_EB − V_S − V_T5) − C_OV5·V_EB] / C_T

C_P is the capacitance of the node X, P and M2's channel, and C_OV5 is M5's
gate-source overlap. A row at a time, the selected pixel drives a column line
shared by 240 rows. A capacitive sampler takes the signal level and then the
reset level, and a 10-bit differential SAR converts their difference.

The pixel is the 9T NMOS-only hybrid counting pixel of the source design (A
SPAD-Based QVGA Image Sensor for Single-Photon Counting and Quanta Imaging,
section III), carried to sg13_hv devices at 3.3 V. Four things changed.

1. The time gate M2 sits in the charge path between X and P. In the pulse
   path an sg13_hv gate at 2.97 V would clip the 2 V avalanche pulse to about
   1.8 V, and the step would follow the supply.
2. M3 holds X near VDD − V_T while the gate is closed, so an event outside
   the gate finds M5 cut off and takes no charge from C_T.
3. Only the CTA mode is kept, because the switched-current-source mode spreads
   far more from pixel to pixel. C_T is a cap_cmim of 130 µm² over the
   devices. M6 runs in weak inversion at about 5 nA, and its gate VG comes
   from a diode-connected replica whose source sits at V_S, so its current
   tracks process and temperature.
4. The reset is flushed. VRST drops to 0.4 V for the first 20 ns of every
   reset pulse, so each soft reset starts from the same level and leaves no
   lag from the last frame.

The off-chip ADC of the source design became a column SAR, because the sensor
hands digital codes to its frame store. The SAR switches two split 5 + 5
cap_cmim arrays between VREFN = 0 V and VREFP = 0.25 V, with the top three
MSB bits thermometer-coded. A StrongARM comparator decides each bit, and a
SystemVerilog control runs the conversion in 12 clocks of 16 MHz.

2 Operation
===========

Row lines and phases swing from ground to min(VDD, 3.3 V), so no hv gate sees
more than 3.3 V. Counting is exact from 2 µs after the gate opens. The charge
that M3 left on X lifts P when TG rises, and M6 needs up to 1.6 µs to bring
it back in a pixel whose M6 is 3σ weak. Events in one pixel must lie at least
1 µs apart.

One row is read and converted in 2 µs, with the timing below.

.. list-table::
   :header-rows: 1

   * - Time into the row
     - Event
   * - 0 to 400 ns
     - RS high, column settles to the signal level, PHS and PHR closed
   * - 400 ns
     - PHS opens
   * - 420 to 500 ns
     - RST pulse, VRST at 0.4 V for its first 20 ns
   * - 850 ns
     - PHR opens
   * - 870 to 1620 ns
     - comparator enabled, conversion in 12 clocks of 62.5 ns
   * - 1700 ns
     - code registered, RS low

A zero difference gives code 512, and each event raises the code by about
6.6 codes at the typical corner.

3 Ports
=======

The subcircuit ports are listed below in order.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - filcount_pixel
     - anode col rs rst vrst tg tgb vq vg vs vdd vss
   * - filcount_tile
     - col_a col_b rs_0 rs_1 rst_0 rst_1 vrst_0 vrst_1 tg tgb vq vg vs
       anode_a0 anode_a1 anode_b0 anode_b1 vdd vss
   * - filcount_colsource
     - col vbn vbc vss
   * - filcount_cds
     - col hold_p hold_n phs phr vcm vss
   * - filcount_cdac
     - hold clamp d0 … d13 vcm vrefp vrefn vdd_lv vss
   * - filcount_comparator
     - inp inn clk enable outp outn vdd_lv vss
   * - filcount_column
     - col vbn vbc phs phr vcm vrefp vrefn clk enable dp0 … dp13 dn0 … dn13
       outp outn vdd_lv vss
   * - filcount_sar
     - clk reset_n start comparator dac_p[13:0] dac_n[13:0]
       comparator_enable done code[9:0]

4 Results
=========

The README's table of results holds every figure with the run that made it.
All figures so far come from the schematic, with the wiring of the pixel, the
column and the CDAC written in as estimated kit cparasitic loads. No block is
drawn yet, so no figure comes from an extracted layout.

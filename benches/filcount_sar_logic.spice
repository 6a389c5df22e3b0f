* ==============================================================================
* filcount_sar_logic.spice  Cosimulated SAR control with its bridges
* ==============================================================================
* The control runs in Icarus through d_cosim. Inputs switch at vdd_lv/2 and
* outputs swing from 0 to vdd_lv. Each output drives an inverter chain of
* the CDAC, never a capacitor directly.

.subckt filcount_sar_logic clk start reset_n comparator
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13
+ enable done c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vdd_lv vss

* Input bridges
* The inputs pass after 1 ns. With 100 ps the count deck stopped with
* "timestep too small" during a comparator decision at ss_cold, and the
* logic samples the comparator only at the next clock edge, 31 ns later.
ainputs [%vd(clk vss) %vd(start vss) %vd(reset_n vss) %vd(comparator vss)]
+ [clk_d start_d reset_n_d comparator_d] filcount_sar_input
.model filcount_sar_input adc_bridge in_low={vdd_lv/2} in_high={vdd_lv/2}
+ rise_delay=1n fall_delay=1n

* Control logic
* The vvp file holds filcount_sar_cosim; its bits run most significant first.
acore [clk_d start_d reset_n_d comparator_d]
+ [dp13_d dp12_d dp11_d dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn13_d dn12_d dn11_d dn10_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ enable_d done_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] filcount_sar_vlog
.model filcount_sar_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/filcount_sar_cosim.vvp"] delay=100p

* Output bridges
* Outputs and the logic itself switch after 100 ps, since XSPICE would
* otherwise use 1 ns.
aoutputs
+ [dp13_d dp12_d dp11_d dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn13_d dn12_d dn11_d dn10_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ enable_d done_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [%vd(dp13 vss) %vd(dp12 vss) %vd(dp11 vss) %vd(dp10 vss) %vd(dp9 vss) %vd(dp8 vss) %vd(dp7 vss)
+ %vd(dp6 vss) %vd(dp5 vss) %vd(dp4 vss) %vd(dp3 vss) %vd(dp2 vss) %vd(dp1 vss) %vd(dp0 vss)
+ %vd(dn13 vss) %vd(dn12 vss) %vd(dn11 vss) %vd(dn10 vss) %vd(dn9 vss) %vd(dn8 vss) %vd(dn7 vss)
+ %vd(dn6 vss) %vd(dn5 vss) %vd(dn4 vss) %vd(dn3 vss) %vd(dn2 vss) %vd(dn1 vss) %vd(dn0 vss)
+ %vd(enable vss) %vd(done vss) %vd(c9 vss) %vd(c8 vss) %vd(c7 vss) %vd(c6 vss) %vd(c5 vss)
+ %vd(c4 vss) %vd(c3 vss) %vd(c2 vss) %vd(c1 vss) %vd(c0 vss)] filcount_sar_output
.model filcount_sar_output dac_bridge out_low=0 out_high={vdd_lv} out_undef={vdd_lv/2}
+ t_rise=100p t_fall=100p

.ends filcount_sar_logic

* ==============================================================================
* step.sp  Counter step of one tile pixel over 20 events
* ==============================================================================
* Pixel a0 counts 20 events 1 us apart at V_S = 0.2 V with its column loaded
* by the other rows, the column sink and the CDS sampler. The gate opens at
* 0.5 us and the first event comes 2 us later. Row 0 is read at the end.

.param vrow={min(vdd,3.3)}
.param vsnom=0.2
.options method=gear reltol=1e-4 num_threads=1

.include $ROOT/benches/filcount_spad.spice
.include $ROOT/benches/filcount_bias.spice
.include $ROOT/benches/filcount_rowload.spice
.include $ROOT/spice/filcount_colsource.spice

* supply and bias
VDD vdd 0 {vdd}
VVS vs_src 0 {vsnom}
RVS vs_src vs 1k
XBIAS vbn vbc vg vq vs vdd 0 filcount_bias

* tile under test
XTILE col_a col_b rs_0 rs_1 rst_0 rst_1 vrst_0 vrst_1 tg tgb vq vg vs
+ anode_a0 anode_a1 anode_b0 anode_b1 vdd 0 filcount_tile

* column a load
XLOADA col_a 0 filcount_rowload rows=238
XSRCA col_a vbn vbc 0 filcount_colsource
XCSA col_a 0 cap_cmim w=22.4u l=22.4u $ CDS sampler, 0.75 pF

* column b load
XLOADB col_b 0 filcount_rowload rows=238
XSRCB col_b vbn vbc 0 filcount_colsource

* SPADs, events on a0 only
XSA0 anode_a0 trig 0 filcount_spad
XSA1 anode_a1 0 0 filcount_spad
XSB0 anode_b0 0 0 filcount_spad
XSB1 anode_b1 0 0 filcount_spad

* events 1 us apart from 2.5 us, triggers of 0.5 ns
VTRIG trig 0 PULSE(0 1 2.5u 0.1n 0.1n 0.5n 1u 20)

* time gate, opens at 0.5 us
VTG tg_src 0 PWL(0 0 0.5u 0 0.501u {vrow})
RTG tg_src tg 1k
VTGB tgb_src 0 PWL(0 {vrow} 0.5u {vrow} 0.501u 0)
RTGB tgb_src tgb 1k

* The first reset holds every counter from power-up, so the operating point
* finds each counter at the flush level instead of floating.

* row 0, reset until 80 ns, read at 23 us
VRS0 rs0_src 0 PWL(0 0 23u 0 23.001u {vrow})
RRS0 rs0_src rs_0 1k
VRST0 rst0_src 0 PWL(0 {vrow} 0.08u {vrow} 0.081u 0
+ 23.42u 0 23.421u {vrow} 23.5u {vrow} 23.501u 0)
RRST0 rst0_src rst_0 1k
VVRST0 vrst0_src 0 PWL(0 0.4 0.02u 0.4 0.021u {vrow}
+ 23.42u {vrow} 23.421u 0.4 23.44u 0.4 23.441u {vrow})
RVRST0 vrst0_src vrst_0 1k

* row 1, reset until 80 ns
VRS1 rs_1 0 0
VRST1 rst1_src 0 PWL(0 {vrow} 0.08u {vrow} 0.081u 0)
RRST1 rst1_src rst_1 1k
VVRST1 vrst1_src 0 PWL(0 0.4 0.02u 0.4 0.021u {vrow})
RVRST1 vrst1_src vrst_1 1k

.control
save v(xtile.xa0.c) v(xtile.xa0.p) v(xtile.xa0.x) v(anode_a0) v(col_a) v(vs) v(vg)
tran 1n 24u
meas tran c_start find v(xtile.xa0.c) at=2.45u
meas tran c_first find v(xtile.xa0.c) at=3.45u
meas tran c_end find v(xtile.xa0.c) at=22.45u
meas tran p_start find v(xtile.xa0.p) at=2.45u
meas tran vs_start find v(vs) at=2.45u
meas tran vg_start find v(vg) at=2.45u
meas tran x_closed find v(xtile.xa0.x) at=0.45u
meas tran dwell trig v(anode_a0) val=1 rise=1 targ v(anode_a0) val=1 fall=1
meas tran col_sig find v(col_a) at=23.4u
meas tran col_rst find v(col_a) at=23.85u
meas tran col_late find v(col_a) at=23.419u
let step_mv = (c_start - c_end)/20*1000
let first_step_mv = (c_start - c_first)*1000
let reset_v = c_start
let end_v = c_end
let p_offset_mv = (p_start - vs_start)*1000
let dwell_ns = dwell*1e9
let col_settle_uv = abs(col_late - col_sig)*1e6
echo "step_mv = $&step_mv"
echo "first_step_mv = $&first_step_mv"
echo "reset_v = $&reset_v"
echo "end_v = $&end_v"
echo "p_offset_mv = $&p_offset_mv"
echo "x_closed_v = $&x_closed"
echo "vg_v = $&vg_start"
echo "dwell_ns = $&dwell_ns"
echo "col_signal_v = $&col_sig"
echo "col_reset_v = $&col_rst"
echo "col_settle_uv = $&col_settle_uv"
set step_nominal = "$&step_mv"

* first event with M6 at -3 sigma
* The VG reference drops to 0.46 of nominal, the current of an M6 drawn
* 3 sigma weak against its replica, and only the first event is simulated.
alter @i.xbias.ig[dc] = 23n
tran 1n 3.6u
meas tran weak_start find v(xtile.xa0.c) at=2.45u
meas tran weak_first find v(xtile.xa0.c) at=3.45u
let weak_first_step_mv = (weak_start - weak_first)*1000
let first_step_ratio = weak_first_step_mv/$step_nominal
echo "weak_first_step_mv = $&weak_first_step_mv"
echo "first_step_ratio = $&first_step_ratio"
.endc
.end

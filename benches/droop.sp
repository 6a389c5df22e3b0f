* ==============================================================================
* droop.sp  Counter droop over a 20 us hold after 20 events
* ==============================================================================
* Pixel a0 counts 20 events 1 us apart, then the gate closes at 22.5 us and
* the counter holds for 20 us. The drift of C is given in events of the run's
* own step.

.param vrow={min(vdd,3.3)}
.param vsnom=0.2
.options method=gear reltol=1e-4 num_threads=1

.include $ROOT/benches/filcount_spad.spice
.include $ROOT/benches/filcount_bias.spice
.include $ROOT/benches/filcount_rowload.spice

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

* time gate, open from 0.5 to 22.5 us
VTG tg_src 0 PWL(0 0 0.5u 0 0.501u {vrow} 22.5u {vrow} 22.501u 0)
RTG tg_src tg 1k
VTGB tgb_src 0 PWL(0 {vrow} 0.5u {vrow} 0.501u 0 22.5u 0 22.501u {vrow})
RTGB tgb_src tgb 1k

* The first reset holds every counter from power-up, so the operating point
* finds each counter at the flush level instead of floating.

* row 0, reset until 80 ns, not read
VRS0 rs_0 0 0
VRST0 rst0_src 0 PWL(0 {vrow} 0.08u {vrow} 0.081u 0)
RRST0 rst0_src rst_0 1k
VVRST0 vrst0_src 0 PWL(0 0.4 0.02u 0.4 0.021u {vrow})
RVRST0 vrst0_src vrst_0 1k

* row 1, reset until 80 ns
VRS1 rs_1 0 0
VRST1 rst1_src 0 PWL(0 {vrow} 0.08u {vrow} 0.081u 0)
RRST1 rst1_src rst_1 1k
VVRST1 vrst1_src 0 PWL(0 0.4 0.02u 0.4 0.021u {vrow})
RVRST1 vrst1_src vrst_1 1k

.control
save v(xtile.xa0.c)
tran 1n 42.5u
meas tran c_start find v(xtile.xa0.c) at=2.45u
meas tran c_hold find v(xtile.xa0.c) at=22.45u
meas tran c_end find v(xtile.xa0.c) at=42.5u
let step = (c_start - c_hold)/20
let droop_events = abs(c_end - c_hold)/step
let hold_change_mv = (c_end - c_hold)*1000
echo "droop_events = $&droop_events"
echo "hold_change_mv = $&hold_change_mv"
.endc
.end

* ==============================================================================
* model_column.sp  One row of the transistor column at 20 and at 0 events
* ==============================================================================
* Pixel a0 of one extracted tile counts 20 events and pixel a1 of the same
* tile none, in one exposure. Both rows are then read through the CDS
* sampler, both CDACs, the comparator and the cosimulated SAR logic, as in
* the count deck. The model bench writes the corner's header and netlist in
* front of this deck.

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* Each exposure starts at the reset of the row's own slot, row k at
* tslot + k trow. The gate opens once both rows are deselected, 2 us before
* the first event, and each row is read again at tread + k trow.
.include $ROOT/benches/filcount_rail.spice
.param vsnom=0.2
.param vcmnom=0.55
.param vrefpnom=0.25
.param trow=2u
.param tclock=62.5n
.param tflush=20n
.param treset=80n
.param tslot=0.1u
.param nevents=20
.param topen={tslot+2*trow}
.param tfirst={topen+2u}
.param tclose={tfirst+nevents*1u}
.param tread={tclose+0.6u}

* read slot, as in the count deck
.param tsignal=400n
.param trst=420n
.param trelease=830n
.param treference=850n
.param tdeselect=1.7u

.options num_threads=1

* Solve with KLU, as the count deck does. The default sparse solver stopped
* this deck with "timestep too small" in the comparator's regeneration.
.options klu

.include $ROOT/spice/filcount_readout.spice
.include $ROOT/benches/filcount_spad.spice
.include $ROOT/benches/filcount_bias.spice
.include $ROOT/benches/filcount_rowload.spice
.include $ROOT/benches/filcount_sar_logic.spice

* ------------------------------------------------------------------------------
* Supplies, bias lines and references
* ------------------------------------------------------------------------------

VDD vdd 0 {vdd}
VLV vdd_lv 0 {vdd_lv}
XBIAS vbn vbc vg vq vs vdd 0 filcount_bias
VVS vs_source 0 {vsnom}
RVS vs_source vs 1k
VCM vcm_source 0 {vcmnom}
RCM vcm_source vcm 100
VREFP vrefp_source 0 {vrefpnom}
RREFP vrefp_source vrefp 10
VREFN vrefn_source 0 0
RREFN vrefn_source vrefn 10

* ------------------------------------------------------------------------------
* One tile on column a, neighbour column b
* ------------------------------------------------------------------------------

XT0 col col_b rs0 rs1 rst0 rst1 vrst0 vrst1 tg tgb vq vg vs
+ anode0 anode1 0 0 vdd 0 filcount_tile

* other 238 rows
XLOAD col 0 filcount_rowload rows=238
XLOADB col_b 0 filcount_rowload rows=238
XSINKB col_b vbn vbc 0 filcount_neighbour_sink

* ------------------------------------------------------------------------------
* Column readout and SAR control
* ------------------------------------------------------------------------------

XREADOUT col vbn vbc phs phr vcm vrefp vrefn clk enable
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13
+ outp outn vdd_lv 0 filcount_readout

XLOGIC clk start reset_n outp
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13
+ enable done c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vdd_lv 0 filcount_sar_logic

* ------------------------------------------------------------------------------
* SPADs, events 1 us apart on pixel a0 only
* ------------------------------------------------------------------------------

XSPAD0 anode0 trigger0 0 filcount_spad
XSPAD1 anode1 trigger1 0 filcount_spad
XEVENTS0 trigger0 0 filcount_events first={tfirst} count={nevents}
VTRIG1 trigger1 0 0

* ------------------------------------------------------------------------------
* Row drivers, 1 kOhm and 1 ns edges
* ------------------------------------------------------------------------------

* time gate
VTG tg_source 0 PWL(0 0 {topen} 0 {topen+1n} {vrow} {tclose} {vrow} {tclose+1n} 0)
RTG tg_source tg 1k
VTGB tgb_source 0 PWL(0 {vrow} {topen} {vrow} {topen+1n} 0 {tclose} 0 {tclose+1n} {vrow})
RTGB tgb_source tgb 1k

* ------------------------------------------------------------------------------
* Row selects and resets
* ------------------------------------------------------------------------------

* Each read row gets three resets: the power-up pass, which holds every
* counter from time zero to treset, the reset of the slot that starts its
* exposure and the reset sample of its read. Each starts with a 20 ns flush.
VRS0 rs0_source 0 PULSE(0 {vrow} {tslot+0*trow} 1n 1n {tdeselect} {tread-tslot} 2)
RRS0 rs0_source rs0 1k
VRST0 rst0_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0
+ {tslot+0*trow+trst} 0 {tslot+0*trow+trst+1n} {vrow} {tslot+0*trow+trelease} {vrow} {tslot+0*trow+trelease+1n} 0
+ {tread+0*trow+trst} 0 {tread+0*trow+trst+1n} {vrow} {tread+0*trow+trelease} {vrow} {tread+0*trow+trelease+1n} 0)
RRST0 rst0_source rst0 1k
VVRST0 vrst0_source 0 PWL(0 {vflush} {tflush} {vflush} {tflush+1n} {vrow}
+ {tslot+0*trow+trst} {vrow} {tslot+0*trow+trst+1n} {vflush} {tslot+0*trow+trst+tflush} {vflush} {tslot+0*trow+trst+tflush+1n} {vrow}
+ {tread+0*trow+trst} {vrow} {tread+0*trow+trst+1n} {vflush} {tread+0*trow+trst+tflush} {vflush} {tread+0*trow+trst+tflush+1n} {vrow})
RVRST0 vrst0_source vrst0 1k

VRS1 rs1_source 0 PULSE(0 {vrow} {tslot+1*trow} 1n 1n {tdeselect} {tread-tslot} 2)
RRS1 rs1_source rs1 1k
VRST1 rst1_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0
+ {tslot+1*trow+trst} 0 {tslot+1*trow+trst+1n} {vrow} {tslot+1*trow+trelease} {vrow} {tslot+1*trow+trelease+1n} 0
+ {tread+1*trow+trst} 0 {tread+1*trow+trst+1n} {vrow} {tread+1*trow+trelease} {vrow} {tread+1*trow+trelease+1n} 0)
RRST1 rst1_source rst1 1k
VVRST1 vrst1_source 0 PWL(0 {vflush} {tflush} {vflush} {tflush+1n} {vrow}
+ {tslot+1*trow+trst} {vrow} {tslot+1*trow+trst+1n} {vflush} {tslot+1*trow+trst+tflush} {vflush} {tslot+1*trow+trst+tflush+1n} {vrow}
+ {tread+1*trow+trst} {vrow} {tread+1*trow+trst+1n} {vflush} {tread+1*trow+trst+tflush} {vflush} {tread+1*trow+trst+tflush+1n} {vrow})
RVRST1 vrst1_source vrst1 1k

* ------------------------------------------------------------------------------
* Sampling phases, conversion start and clock
* ------------------------------------------------------------------------------

* Both clamps hold from power-up and open at tsignal and treference into
* every slot, so that the slots that start the exposures load the column as
* the reads do. Each phase is the sum of a read pulse train and a
* reset-slot train that pulls it low.
VPHSSLOT phs_slot 0 PULSE(0 {-vrow} {tslot+tsignal} 1n 1n {trow-tsignal-1n} {trow} 2)
VPHS phs_source phs_slot PULSE({vrow} 0 {tread+tsignal} 1n 1n {trow-tsignal-1n} {trow} 2)
RPHS phs_source phs 1k
VPHRSLOT phr_slot 0 PULSE(0 {-vrow} {tslot+treference} 1n 1n {trow-treference-1n} {trow} 2)
VPHR phr_source phr_slot PULSE({vrow} 0 {tread+treference} 1n 1n {trow-treference-1n} {trow} 2)
RPHR phr_source phr 1k

VRESETN reset_n_source 0 PWL(0 0 50n 0 51n {vdd_lv})
RRESETN reset_n_source reset_n 1k
VSTART start_source 0 PULSE(0 {vdd_lv} {tread+840n} 1n 1n 59n {trow} 2)
RSTART start_source start 1k

* The clock runs only for the twelve cycles of each conversion.
VCLK0 clk_a 0 PULSE(0 {vdd_lv} {tread+0*trow+870n} 1n 1n {tclock/2-1n} {tclock} 12)
VCLK1 clk_source clk_a PULSE(0 {vdd_lv} {tread+1*trow+870n} 1n 1n {tclock/2-1n} {tclock} 12)
RCLK clk_source clk 1k

* ------------------------------------------------------------------------------
* Inner pixel nodes
* ------------------------------------------------------------------------------

* Every probe of a node inside the tile is here, so that the names can follow
* the extracted tile. The buffers copy a node to the top level.
EC0 c_a0 0 xt0.xa0.c 0 1
EC1 c_a1 0 xt0.xa1.c 0 1

* ------------------------------------------------------------------------------
* Measurement helpers
* ------------------------------------------------------------------------------

* Code word as a number, for the measures only.
BCODE code 0 V = (v(c0)>{vdd_lv/2})*1 + (v(c1)>{vdd_lv/2})*2 + (v(c2)>{vdd_lv/2})*4
+ + (v(c3)>{vdd_lv/2})*8 + (v(c4)>{vdd_lv/2})*16 + (v(c5)>{vdd_lv/2})*32
+ + (v(c6)>{vdd_lv/2})*64 + (v(c7)>{vdd_lv/2})*128 + (v(c8)>{vdd_lv/2})*256
+ + (v(c9)>{vdd_lv/2})*512

.csparam read_start={tread}
.csparam row_period={trow}
.csparam stop_time={tread+2*trow+0.2u}
.csparam signal_time={tsignal}
.csparam reference_time={treference}
.csparam event_count={nevents}

.control
save v(code) v(c_a0) v(c_a1) v(xreadout.hold_p) v(xreadout.hold_n)
* Steps of up to 20 ns cross the exposure between events.
tran 0.5n $&stop_time 0 20n

* codes, 1700 ns into each row
let at = read_start + 1.7e-6
meas tran column_code_20 find v(code) at=$&at
let at = read_start + row_period + 1.7e-6
meas tran column_code_0 find v(code) at=$&at

* CDS difference on C and at the hold nodes, before each conversion
let signal_20 = read_start + signal_time
let reset_20 = read_start + reference_time
let signal_0 = read_start + row_period + signal_time
let reset_0 = read_start + row_period + reference_time
let before_20 = read_start + 860n
let before_0 = read_start + row_period + 860n
meas tran c20_signal find v(c_a0) at=$&signal_20
meas tran c20_reset find v(c_a0) at=$&reset_20
meas tran c0_signal find v(c_a1) at=$&signal_0
meas tran c0_reset find v(c_a1) at=$&reset_0
meas tran hold_p_20 find v(xreadout.hold_p) at=$&before_20
meas tran hold_n_20 find v(xreadout.hold_n) at=$&before_20
meas tran hold_p_0 find v(xreadout.hold_p) at=$&before_0
meas tran hold_n_0 find v(xreadout.hold_n) at=$&before_0
let column_step_mv = ((c20_reset - c20_signal) - (c0_reset - c0_signal))/event_count*1000
let hold_signal_mv = ((hold_p_20 - hold_n_20) - (hold_p_0 - hold_n_0))*1000
echo "column_step_mv = $&column_step_mv"
echo "hold_signal_mv = $&hold_signal_mv"
.endc
.end

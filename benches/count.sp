count bench
* ==============================================================================
* count.sp  Whole column counting 0 to 40 events
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* Pixel a0 of tile k counts 10 k events in one exposure and is read as row k.
* Each exposure starts at the reset of the row's own slot, row k at
* tslot + k trow, as in the rolling readout. The gate opens once the five
* rows are deselected, 2 us before the first event so that P has settled on
* V_S, and every row is read again at tread + k trow.
.param vrow={min(vdd,3.25)}
.param vsnom=0.2
.param vcmnom=0.55
.param vrefpnom=0.25
.param trow=2u
.param tclock=62.5n
.param tflush=20n
.param treset=80n
.param tslot=0.1u
.param topen={tslot+5*trow}
.param tfirst={topen+2u}
.param tclose={tfirst+40u}
.param tread={tclose+0.6u}

* read slot
* RST is held until 20 ns before the reset sample. The column's rise after
* the flush kicks C through M7's gate-source capacitance, and the soft reset
* works that kick off only slowly, so the longer RST is held, the less of the
* signal stays in the reset level.
.param tsignal=400n
.param trst=420n
.param trelease=830n
.param treference=850n
.param tdeselect=1.7u

.options num_threads=1

.include $ROOT/spice/filcount_readout.spice
.include $ROOT/benches/filcount_spad.spice
.include $ROOT/benches/filcount_bias.spice
.include $ROOT/benches/filcount_rowload.spice
.include $ROOT/benches/filcount_sar_logic.spice

* ------------------------------------------------------------------------------
* Supplies, bias lines and references
* ------------------------------------------------------------------------------

VDD vdd 0 {vdd}
VPIX vdd_pixel 0 {vdd}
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
* Five tiles on column a, neighbour column b
* ------------------------------------------------------------------------------

XT0 col col_b rs0 rs_off rst0 rst_off vrst0 vrst_off tg tgb vq vg vs
+ anode0 0 0 0 vdd_pixel 0 filcount_tile
XT1 col col_b rs1 rs_off rst1 rst_off vrst1 vrst_off tg tgb vq vg vs
+ anode1 0 0 0 vdd_pixel 0 filcount_tile
XT2 col col_b rs2 rs_off rst2 rst_off vrst2 vrst_off tg tgb vq vg vs
+ anode2 0 0 0 vdd_pixel 0 filcount_tile
XT3 col col_b rs3 rs_off rst3 rst_off vrst3 vrst_off tg tgb vq vg vs
+ anode3 0 0 0 vdd_pixel 0 filcount_tile
XT4 col col_b rs4 rs_off rst4 rst_off vrst4 vrst_off tg tgb vq vg vs
+ anode4 0 0 0 vdd_pixel 0 filcount_tile

* other 230 rows
XLOAD col 0 filcount_rowload rows=230

* Column b's sink is a bench load that returns through VSINKB, so its
* current can be taken out of the pixel supply when the column's power is
* measured.
XLOADB col_b 0 filcount_rowload rows=230
XSINKB col_b vbn vbc sinkb_ground filcount_neighbour_sink
VSINKB sinkb_ground 0 0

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
* SPADs, events 1 us apart at the same instants in every tile
* ------------------------------------------------------------------------------

XSPAD0 anode0 trigger0 0 filcount_spad
XSPAD1 anode1 trigger1 0 filcount_spad
XSPAD2 anode2 trigger2 0 filcount_spad
XSPAD3 anode3 trigger3 0 filcount_spad
XSPAD4 anode4 trigger4 0 filcount_spad
VTRIG0 trigger0 0 0
VTRIG1 trigger1 0 PULSE(0 1 {tfirst} 0.1n 0.1n 0.5n 1u 10)
VTRIG2 trigger2 0 PULSE(0 1 {tfirst} 0.1n 0.1n 0.5n 1u 20)
VTRIG3 trigger3 0 PULSE(0 1 {tfirst} 0.1n 0.1n 0.5n 1u 30)
VTRIG4 trigger4 0 PULSE(0 1 {tfirst} 0.1n 0.1n 0.5n 1u 40)

* ------------------------------------------------------------------------------
* Row drivers, 1 kOhm and 1 ns edges
* ------------------------------------------------------------------------------

* time gate
VTG tg_source 0 PWL(0 0 {topen} 0 {topen+1n} {vrow} {tclose} {vrow} {tclose+1n} 0)
RTG tg_source tg 1k
VTGB tgb_source 0 PWL(0 {vrow} {topen} {vrow} {topen+1n} 0 {tclose} 0 {tclose+1n} {vrow})
RTGB tgb_source tgb 1k

* rows never read, reset once with the others
* The reset-only pass is high at time zero, so the operating point finds
* every counter held at the flush level instead of floating.
VRSOFF rs_off 0 0
VRSTOFF rst_off_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0)
RRSTOFF rst_off_source rst_off 1k
VVRSTOFF vrst_off_source 0 PWL(0 0.4 {tflush} 0.4 {tflush+1n} {vrow})
RVRSTOFF vrst_off_source vrst_off 1k

* Each read row gets three resets: the power-up pass, which holds every
* counter from time zero to treset, the reset of the slot that starts its
* exposure and the reset sample of its read. Each starts with a 20 ns flush.
VRS0 rs0_source 0 PULSE(0 {vrow} {tslot+0*trow} 1n 1n {tdeselect} {tread-tslot} 2)
RRS0 rs0_source rs0 1k
VRST0 rst0_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0
+ {tslot+0*trow+trst} 0 {tslot+0*trow+trst+1n} {vrow} {tslot+0*trow+trelease} {vrow} {tslot+0*trow+trelease+1n} 0
+ {tread+0*trow+trst} 0 {tread+0*trow+trst+1n} {vrow} {tread+0*trow+trelease} {vrow} {tread+0*trow+trelease+1n} 0)
RRST0 rst0_source rst0 1k
VVRST0 vrst0_source 0 PWL(0 0.4 {tflush} 0.4 {tflush+1n} {vrow}
+ {tslot+0*trow+trst} {vrow} {tslot+0*trow+trst+1n} 0.4 {tslot+0*trow+trst+tflush} 0.4 {tslot+0*trow+trst+tflush+1n} {vrow}
+ {tread+0*trow+trst} {vrow} {tread+0*trow+trst+1n} 0.4 {tread+0*trow+trst+tflush} 0.4 {tread+0*trow+trst+tflush+1n} {vrow})
RVRST0 vrst0_source vrst0 1k

VRS1 rs1_source 0 PULSE(0 {vrow} {tslot+1*trow} 1n 1n {tdeselect} {tread-tslot} 2)
RRS1 rs1_source rs1 1k
VRST1 rst1_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0
+ {tslot+1*trow+trst} 0 {tslot+1*trow+trst+1n} {vrow} {tslot+1*trow+trelease} {vrow} {tslot+1*trow+trelease+1n} 0
+ {tread+1*trow+trst} 0 {tread+1*trow+trst+1n} {vrow} {tread+1*trow+trelease} {vrow} {tread+1*trow+trelease+1n} 0)
RRST1 rst1_source rst1 1k
VVRST1 vrst1_source 0 PWL(0 0.4 {tflush} 0.4 {tflush+1n} {vrow}
+ {tslot+1*trow+trst} {vrow} {tslot+1*trow+trst+1n} 0.4 {tslot+1*trow+trst+tflush} 0.4 {tslot+1*trow+trst+tflush+1n} {vrow}
+ {tread+1*trow+trst} {vrow} {tread+1*trow+trst+1n} 0.4 {tread+1*trow+trst+tflush} 0.4 {tread+1*trow+trst+tflush+1n} {vrow})
RVRST1 vrst1_source vrst1 1k

VRS2 rs2_source 0 PULSE(0 {vrow} {tslot+2*trow} 1n 1n {tdeselect} {tread-tslot} 2)
RRS2 rs2_source rs2 1k
VRST2 rst2_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0
+ {tslot+2*trow+trst} 0 {tslot+2*trow+trst+1n} {vrow} {tslot+2*trow+trelease} {vrow} {tslot+2*trow+trelease+1n} 0
+ {tread+2*trow+trst} 0 {tread+2*trow+trst+1n} {vrow} {tread+2*trow+trelease} {vrow} {tread+2*trow+trelease+1n} 0)
RRST2 rst2_source rst2 1k
VVRST2 vrst2_source 0 PWL(0 0.4 {tflush} 0.4 {tflush+1n} {vrow}
+ {tslot+2*trow+trst} {vrow} {tslot+2*trow+trst+1n} 0.4 {tslot+2*trow+trst+tflush} 0.4 {tslot+2*trow+trst+tflush+1n} {vrow}
+ {tread+2*trow+trst} {vrow} {tread+2*trow+trst+1n} 0.4 {tread+2*trow+trst+tflush} 0.4 {tread+2*trow+trst+tflush+1n} {vrow})
RVRST2 vrst2_source vrst2 1k

VRS3 rs3_source 0 PULSE(0 {vrow} {tslot+3*trow} 1n 1n {tdeselect} {tread-tslot} 2)
RRS3 rs3_source rs3 1k
VRST3 rst3_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0
+ {tslot+3*trow+trst} 0 {tslot+3*trow+trst+1n} {vrow} {tslot+3*trow+trelease} {vrow} {tslot+3*trow+trelease+1n} 0
+ {tread+3*trow+trst} 0 {tread+3*trow+trst+1n} {vrow} {tread+3*trow+trelease} {vrow} {tread+3*trow+trelease+1n} 0)
RRST3 rst3_source rst3 1k
VVRST3 vrst3_source 0 PWL(0 0.4 {tflush} 0.4 {tflush+1n} {vrow}
+ {tslot+3*trow+trst} {vrow} {tslot+3*trow+trst+1n} 0.4 {tslot+3*trow+trst+tflush} 0.4 {tslot+3*trow+trst+tflush+1n} {vrow}
+ {tread+3*trow+trst} {vrow} {tread+3*trow+trst+1n} 0.4 {tread+3*trow+trst+tflush} 0.4 {tread+3*trow+trst+tflush+1n} {vrow})
RVRST3 vrst3_source vrst3 1k

VRS4 rs4_source 0 PULSE(0 {vrow} {tslot+4*trow} 1n 1n {tdeselect} {tread-tslot} 2)
RRS4 rs4_source rs4 1k
VRST4 rst4_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0
+ {tslot+4*trow+trst} 0 {tslot+4*trow+trst+1n} {vrow} {tslot+4*trow+trelease} {vrow} {tslot+4*trow+trelease+1n} 0
+ {tread+4*trow+trst} 0 {tread+4*trow+trst+1n} {vrow} {tread+4*trow+trelease} {vrow} {tread+4*trow+trelease+1n} 0)
RRST4 rst4_source rst4 1k
VVRST4 vrst4_source 0 PWL(0 0.4 {tflush} 0.4 {tflush+1n} {vrow}
+ {tslot+4*trow+trst} {vrow} {tslot+4*trow+trst+1n} 0.4 {tslot+4*trow+trst+tflush} 0.4 {tslot+4*trow+trst+tflush+1n} {vrow}
+ {tread+4*trow+trst} {vrow} {tread+4*trow+trst+1n} 0.4 {tread+4*trow+trst+tflush} 0.4 {tread+4*trow+trst+tflush+1n} {vrow})
RVRST4 vrst4_source vrst4 1k

* ------------------------------------------------------------------------------
* Sampling phases, conversion start and clock
* ------------------------------------------------------------------------------

* Both clamps hold from power-up and open at tsignal and treference into
* every slot, so that the slots that start the exposures load the column as
* the reads do. Each phase is the sum of a read pulse train and a
* reset-slot train that pulls it low.
VPHSSLOT phs_slot 0 PULSE(0 {-vrow} {tslot+tsignal} 1n 1n {trow-tsignal-1n} {trow} 5)
VPHS phs_source phs_slot PULSE({vrow} 0 {tread+tsignal} 1n 1n {trow-tsignal-1n} {trow} 5)
RPHS phs_source phs 1k
VPHRSLOT phr_slot 0 PULSE(0 {-vrow} {tslot+treference} 1n 1n {trow-treference-1n} {trow} 5)
VPHR phr_source phr_slot PULSE({vrow} 0 {tread+treference} 1n 1n {trow-treference-1n} {trow} 5)
RPHR phr_source phr 1k

VRESETN reset_n_source 0 PWL(0 0 50n 0 51n {vdd_lv})
RRESETN reset_n_source reset_n 1k
VSTART start_source 0 PULSE(0 {vdd_lv} {tread+840n} 1n 1n 59n {trow} 5)
RSTART start_source start 1k

* The clock runs only for the twelve cycles of each conversion.
VCLK0 clk_a 0 PULSE(0 {vdd_lv} {tread+0*trow+870n} 1n 1n {tclock/2-1n} {tclock} 12)
VCLK1 clk_b clk_a PULSE(0 {vdd_lv} {tread+1*trow+870n} 1n 1n {tclock/2-1n} {tclock} 12)
VCLK2 clk_c clk_b PULSE(0 {vdd_lv} {tread+2*trow+870n} 1n 1n {tclock/2-1n} {tclock} 12)
VCLK3 clk_d clk_c PULSE(0 {vdd_lv} {tread+3*trow+870n} 1n 1n {tclock/2-1n} {tclock} 12)
VCLK4 clk_source clk_d PULSE(0 {vdd_lv} {tread+4*trow+870n} 1n 1n {tclock/2-1n} {tclock} 12)
RCLK clk_source clk 1k

* ------------------------------------------------------------------------------
* Step guide
* ------------------------------------------------------------------------------

* The deck runs with steps of up to 5 ns. These sources were meant to hold
* the steps to 2 ns over the samples and the conversion, but a pulse width of
* 0 is ngspice's default of the whole run, so each only rises once, at the
* start of its window, and its breakpoints shape the steps there. With them
* the deck ran through at every corner on the extracted strip. Without them
* it stopped with "timestep too small" at ss_cold on the strip's schematic,
* 10 ns after a falling clock edge, so they stay until the comparator's
* stiff point is found. They drive only their own resistor.
VGUIDE0 guide_a 0 PULSE(0 1m {tread+0*trow+380n} 2n 2n 0 4n 40)
VGUIDE1 guide_b guide_a PULSE(0 1m {tread+1*trow+380n} 2n 2n 0 4n 40)
VGUIDE2 guide_c guide_b PULSE(0 1m {tread+2*trow+380n} 2n 2n 0 4n 40)
VGUIDE3 guide_d guide_c PULSE(0 1m {tread+3*trow+380n} 2n 2n 0 4n 40)
VGUIDE4 guide_e guide_d PULSE(0 1m {tread+4*trow+380n} 2n 2n 0 4n 40)
VGUIDE5 guide_f guide_e PULSE(0 1m {tread+0*trow+820n} 2n 2n 0 4n 220)
VGUIDE6 guide_g guide_f PULSE(0 1m {tread+1*trow+820n} 2n 2n 0 4n 220)
VGUIDE7 guide_h guide_g PULSE(0 1m {tread+2*trow+820n} 2n 2n 0 4n 220)
VGUIDE8 guide_i guide_h PULSE(0 1m {tread+3*trow+820n} 2n 2n 0 4n 220)
VGUIDE9 guide 0 PULSE(0 1m {tread+4*trow+820n} 2n 2n 0 4n 220)
RGUIDE guide_i guide 1meg

* ------------------------------------------------------------------------------
* Inner pixel nodes
* ------------------------------------------------------------------------------

* Every probe of a node inside a tile is here, so that the names can follow
* the extracted tile. The buffers copy a node to the top level.
EC0 c_0 0 xt0.xa0.c 0 1
EC4 c_4 0 xt4.xa0.c 0 1
EX4 x_4 0 xt4.xa0.x 0 1
EP4 p_4 0 xt4.xa0.p 0 1
EM4 m7s_4 0 xt4.xa0.m7s 0 1

* Readout nodes for the hv stress figure
EHP hold_p 0 xreadout.hold_p 0 1
EHN hold_n 0 xreadout.hold_n 0 1
ELP lsbside_p 0 xreadout.xdacp.lsbside 0 1
ELN lsbside_n 0 xreadout.xdacn.lsbside 0 1
ESINK sink_4 0 xreadout.xsource.mid 0 1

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
.csparam stop_time={tread+5*trow+0.2u}
.csparam reference={vrefpnom}
.csparam supply={vdd}
.csparam supply_lv={vdd_lv}
.csparam signal_time={tsignal}
.csparam reference_time={treference}

.control
* only the nodes that the measures read
save v(code) v(done) v(rs4) v(col) v(tg) v(tgb) v(rst4) v(vrst4) v(vq) v(vg) v(vs)
+ v(phs) v(phr) v(vcm) v(anode4) v(c_0) v(c_4) v(x_4) v(p_4) v(m7s_4)
+ v(hold_p) v(hold_n) v(lsbside_p) v(lsbside_n) v(sink_4) v(vbn) v(vbc) v(vdd_pixel)
+ i(vpix) i(vsinkb) i(vlv) i(vrefp)

* Steps of up to 5 ns throughout. Longer steps drop trigger pulses in the
* exposure and stop the run with "timestep too small" in a conversion.
tran 0.5n $&stop_time 0 5n

* codes, 1700 ns into each row
let row = 0
foreach events 0 10 20 30 40
  let at = read_start + row*row_period + 1.7e-6
  meas tran code_events_$events find v(code) at=$&at
  let row = row + 1
end
let last_row = read_start + 4*row_period
let last_end = last_row + row_period

* column at the signal sample of 40 events, the tightest headroom
let signal_sample = last_row + signal_time - 10n
meas tran column_40_v find v(col) at=$&signal_sample

* selection step, zero-event offset and reset level on C
* The step is the CDS difference on C per event between 0 and 40 events.
let before_select = read_start - 10n
let signal_0 = read_start + signal_time
let reset_0 = read_start + reference_time
let signal_40 = last_row + signal_time
let reset_40 = last_row + reference_time
meas tran c0_unselected find v(c_0) at=$&before_select
meas tran c0_signal find v(c_0) at=$&signal_0
meas tran c0_reset find v(c_0) at=$&reset_0
meas tran c40_signal find v(c_4) at=$&signal_40
meas tran c40_reset find v(c_4) at=$&reset_40
let c_step = ((c40_reset - c40_signal) - (c0_reset - c0_signal))/40
let c_step_mv = c_step*1000
let selection_step_mv = (c0_unselected - c0_signal)*1000
let zero_offset_events = abs(c0_reset - c0_signal)/c_step
let reset_difference_events = abs(c40_reset - c0_reset)/c_step
echo "c_step_mv = $&c_step_mv"
echo "selection_step_mv = $&selection_step_mv"
echo "zero_offset_events = $&zero_offset_events"
echo "reset_difference_events = $&reset_difference_events"

* row time, select edge of the read to registered code, last row
meas tran row_select trig v(rs4) val=1 rise=2 targ v(done) val=0.6 rise=5
let row_time_us = row_select*1e6
echo "row_time_us = $&row_time_us"

* column power over the last row, pixels and both supplies of the readout
meas tran pixel_current avg i(vpix) from=$&last_row to=$&last_end
meas tran sinkb_current avg i(vsinkb) from=$&last_row to=$&last_end
meas tran lv_current avg i(vlv) from=$&last_row to=$&last_end
meas tran refp_current avg i(vrefp) from=$&last_row to=$&last_end
let power_uw = (-(pixel_current + sinkb_current)*supply - lv_current*supply_lv - refp_current*reference)*1e6
echo "power_uw = $&power_uw"

* hv gate stress
* Each device's figure is the largest of |V_GS|, |V_GD| and |V_GB| over the
* run, with the bulk on ground. Pixel a0 of the 40-event tile stands for the
* pixels, since every other pixel sees the same row lines or a lower level.
define larger(first, second) (first + second + abs(first - second))/2
define stress(gate, drain, source) vecmax(larger(larger(abs(gate - drain), abs(gate - source)), abs(gate)))
let hv_stress_m1_v = stress(v(vq), v(anode4), 0)
let hv_stress_m2_v = stress(v(tg), v(x_4), v(p_4))
let hv_stress_m3_v = stress(v(tgb), v(tgb), v(x_4))
let hv_stress_m4_v = stress(v(rst4), v(vrst4), v(c_4))
let hv_stress_m5_v = stress(v(anode4), v(c_4), v(x_4))
let hv_stress_m6_v = stress(v(vg), v(p_4), v(vs))
let hv_stress_m7_v = stress(v(c_4), v(vdd_pixel), v(m7s_4))
let hv_stress_m8_v = stress(v(rs4), v(m7s_4), v(col))
let hv_stress_cascode_v = stress(v(vbc), v(col), v(sink_4))
let hv_stress_sink_v = stress(v(vbn), v(sink_4), 0)
let hv_stress_clamp_p_v = stress(v(phs), v(hold_p), v(vcm))
let hv_stress_clamp_n_v = stress(v(phr), v(hold_n), v(vcm))
let hv_stress_lsb_clamp_p_v = stress(v(phs), v(lsbside_p), v(vcm))
let hv_stress_lsb_clamp_n_v = stress(v(phr), v(lsbside_n), v(vcm))
let hv_stress_v = hv_stress_m1_v
let hv_stress_v = larger(hv_stress_v, hv_stress_m2_v)
let hv_stress_v = larger(hv_stress_v, hv_stress_m3_v)
let hv_stress_v = larger(hv_stress_v, hv_stress_m4_v)
let hv_stress_v = larger(hv_stress_v, hv_stress_m5_v)
let hv_stress_v = larger(hv_stress_v, hv_stress_m6_v)
let hv_stress_v = larger(hv_stress_v, hv_stress_m7_v)
let hv_stress_v = larger(hv_stress_v, hv_stress_m8_v)
let hv_stress_v = larger(hv_stress_v, hv_stress_cascode_v)
let hv_stress_v = larger(hv_stress_v, hv_stress_sink_v)
let hv_stress_v = larger(hv_stress_v, hv_stress_clamp_p_v)
let hv_stress_v = larger(hv_stress_v, hv_stress_clamp_n_v)
let hv_stress_v = larger(hv_stress_v, hv_stress_lsb_clamp_p_v)
let hv_stress_v = larger(hv_stress_v, hv_stress_lsb_clamp_n_v)
echo "hv_stress_m1_v = $&hv_stress_m1_v"
echo "hv_stress_m2_v = $&hv_stress_m2_v"
echo "hv_stress_m3_v = $&hv_stress_m3_v"
echo "hv_stress_m4_v = $&hv_stress_m4_v"
echo "hv_stress_m5_v = $&hv_stress_m5_v"
echo "hv_stress_m6_v = $&hv_stress_m6_v"
echo "hv_stress_m7_v = $&hv_stress_m7_v"
echo "hv_stress_m8_v = $&hv_stress_m8_v"
echo "hv_stress_cascode_v = $&hv_stress_cascode_v"
echo "hv_stress_sink_v = $&hv_stress_sink_v"
echo "hv_stress_clamp_p_v = $&hv_stress_clamp_p_v"
echo "hv_stress_clamp_n_v = $&hv_stress_clamp_n_v"
echo "hv_stress_lsb_clamp_p_v = $&hv_stress_lsb_clamp_p_v"
echo "hv_stress_lsb_clamp_n_v = $&hv_stress_lsb_clamp_n_v"
echo "hv_stress_v = $&hv_stress_v"
.endc
.end

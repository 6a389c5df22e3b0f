* ==============================================================================
* filcount_frame.spice  Five rows of the column counted and read
* ==============================================================================
* The including deck sets the exposure and the SPAD triggers of its five
* rows (trigger0 to trigger4) and runs the analysis.

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* Pixel a0 of tile k is read as row k.
* Each exposure starts at the reset of the row's own slot, row k at
* tslot + k trow, as in the rolling readout. The gate opens once the five
* rows are deselected, 2 us before the first event so that P has settled on
* V_S, and every row is read again at tread + k trow.
.include $ROOT/benches/filcount_rail.spice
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
.param tclose={tfirst+exposure}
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
XBIAS vbn vbc vg vq vs vdd 0 filcount_bias pixels=20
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
VVRSTOFF vrst_off_source 0 PWL(0 {vflush} {tflush} {vflush} {tflush+1n} {vrow})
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

VRS2 rs2_source 0 PULSE(0 {vrow} {tslot+2*trow} 1n 1n {tdeselect} {tread-tslot} 2)
RRS2 rs2_source rs2 1k
VRST2 rst2_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0
+ {tslot+2*trow+trst} 0 {tslot+2*trow+trst+1n} {vrow} {tslot+2*trow+trelease} {vrow} {tslot+2*trow+trelease+1n} 0
+ {tread+2*trow+trst} 0 {tread+2*trow+trst+1n} {vrow} {tread+2*trow+trelease} {vrow} {tread+2*trow+trelease+1n} 0)
RRST2 rst2_source rst2 1k
VVRST2 vrst2_source 0 PWL(0 {vflush} {tflush} {vflush} {tflush+1n} {vrow}
+ {tslot+2*trow+trst} {vrow} {tslot+2*trow+trst+1n} {vflush} {tslot+2*trow+trst+tflush} {vflush} {tslot+2*trow+trst+tflush+1n} {vrow}
+ {tread+2*trow+trst} {vrow} {tread+2*trow+trst+1n} {vflush} {tread+2*trow+trst+tflush} {vflush} {tread+2*trow+trst+tflush+1n} {vrow})
RVRST2 vrst2_source vrst2 1k

VRS3 rs3_source 0 PULSE(0 {vrow} {tslot+3*trow} 1n 1n {tdeselect} {tread-tslot} 2)
RRS3 rs3_source rs3 1k
VRST3 rst3_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0
+ {tslot+3*trow+trst} 0 {tslot+3*trow+trst+1n} {vrow} {tslot+3*trow+trelease} {vrow} {tslot+3*trow+trelease+1n} 0
+ {tread+3*trow+trst} 0 {tread+3*trow+trst+1n} {vrow} {tread+3*trow+trelease} {vrow} {tread+3*trow+trelease+1n} 0)
RRST3 rst3_source rst3 1k
VVRST3 vrst3_source 0 PWL(0 {vflush} {tflush} {vflush} {tflush+1n} {vrow}
+ {tslot+3*trow+trst} {vrow} {tslot+3*trow+trst+1n} {vflush} {tslot+3*trow+trst+tflush} {vflush} {tslot+3*trow+trst+tflush+1n} {vrow}
+ {tread+3*trow+trst} {vrow} {tread+3*trow+trst+1n} {vflush} {tread+3*trow+trst+tflush} {vflush} {tread+3*trow+trst+tflush+1n} {vrow})
RVRST3 vrst3_source vrst3 1k

VRS4 rs4_source 0 PULSE(0 {vrow} {tslot+4*trow} 1n 1n {tdeselect} {tread-tslot} 2)
RRS4 rs4_source rs4 1k
VRST4 rst4_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0
+ {tslot+4*trow+trst} 0 {tslot+4*trow+trst+1n} {vrow} {tslot+4*trow+trelease} {vrow} {tslot+4*trow+trelease+1n} 0
+ {tread+4*trow+trst} 0 {tread+4*trow+trst+1n} {vrow} {tread+4*trow+trelease} {vrow} {tread+4*trow+trelease+1n} 0)
RRST4 rst4_source rst4 1k
VVRST4 vrst4_source 0 PWL(0 {vflush} {tflush} {vflush} {tflush+1n} {vrow}
+ {tslot+4*trow+trst} {vrow} {tslot+4*trow+trst+1n} {vflush} {tslot+4*trow+trst+tflush} {vflush} {tslot+4*trow+trst+tflush+1n} {vrow}
+ {tread+4*trow+trst} {vrow} {tread+4*trow+trst+1n} {vflush} {tread+4*trow+trst+tflush} {vflush} {tread+4*trow+trst+tflush+1n} {vrow})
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

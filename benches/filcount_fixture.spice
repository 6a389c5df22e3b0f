* ==============================================================================
* filcount_fixture.spice  Tile on a loaded column for the pixel decks
* ==============================================================================
* The including deck sets vrow, vsnom and the times tslot, tread, topen,
* tclose, tfirst and nevents. Row 0 is selected in two read slots, at tslot
* and at tread, and pixel a0 counts nevents events 1 us apart from tfirst.

* KLU solves the strip's large matrix about a tenth faster than the default
* solver, with the same figures. No deck that includes the fixture runs .noise,
* which KLU cannot.
.options klu

.include $ROOT/benches/filcount_spad.spice
.include $ROOT/benches/filcount_bias.spice
.include $ROOT/benches/filcount_rowload.spice
.include $ROOT/spice/filcount_readout.spice

* ------------------------------------------------------------------------------
* Read slot
* ------------------------------------------------------------------------------

* The signal sample is taken at tsignal and the reset sample at treference.
* RST is held until 20 ns before the reset sample. The column's rise after
* the flush kicks C through M7's gate-source capacitance, and the soft reset
* works that kick off only slowly, so the longer RST is held, the less of the
* signal stays in the reset level.
.param treset=80n
.param tflush=20n
.param tsignal=400n
.param trst=420n
.param trelease=830n
.param treference=850n
.param tdeselect=1.7u

* ------------------------------------------------------------------------------
* Tile and its column
* ------------------------------------------------------------------------------

* supply and bias
VDD vdd 0 {vdd}
VVS vs_source 0 {vsnom}
RVS vs_source vs 1k
XBIAS vbn vbc vg vq vs vdd 0 filcount_bias

* tile under test
XTILE col_a col_b rs_0 rs_1 rst_0 rst_1 vrst_0 vrst_1 tg tgb vq vg vs
+ anode_a0 anode_a1 anode_b0 anode_b1 vdd 0 filcount_tile

* column a load
* Column a carries its whole readout strip, so it sees the two drawn sampler
* sides. Both clamps are closed, the clock is stopped, the comparator is
* disabled and both DAC words sit at the sampling word.
XLOADA col_a 0 filcount_rowload rows=238
XREADOUT col_a vbn vbc phs phr vcm vrefp vrefn clk enable
+ 0 0 0 0 0 0 0 0 0 0 high high high high
+ 0 0 0 0 0 0 0 0 0 0 high high high high
+ outp outn vdd_lv 0 filcount_readout

* readout supplies, references and controls
VLV vdd_lv 0 {vdd_lv}
VCM vcm 0 0.55
VRP vrefp 0 0.25
VRN vrefn 0 0
VPHS phs 0 {vrow}
VPHR phr 0 {vrow}
VCLK clk 0 {vdd_lv}
VEN enable 0 0
VHIGH high 0 {vdd_lv}

* column b load
XLOADB col_b 0 filcount_rowload rows=238
XSINKB col_b vbn vbc 0 filcount_neighbour_sink

* SPADs, events on a0 only
XSA0 anode_a0 trigger 0 filcount_spad
XSA1 anode_a1 0 0 filcount_spad
XSB0 anode_b0 0 0 filcount_spad
XSB1 anode_b1 0 0 filcount_spad
XEVENTS trigger 0 filcount_events first={tfirst} count={nevents}

* ------------------------------------------------------------------------------
* Inner pixel nodes
* ------------------------------------------------------------------------------

* Every probe and source on a node inside the tile is here, so that the names
* can follow the extracted tile. The buffers copy a node to the top level.
ECA0 c_a0 0 xtile.xa0.c 0 1
EXA0 x_a0 0 xtile.xa0.x 0 1
EPA0 p_a0 0 xtile.xa0.p 0 1
EPA1 p_a1 0 xtile.xa1.p 0 1
EPB0 p_b0 0 xtile.xb0.p 0 1
EPB1 p_b1 0 xtile.xb1.p 0 1

* AC drive of each CTA node, idle in the transients
ICPA0 0 xtile.xa0.p DC 0 AC 0
ICPA1 0 xtile.xa1.p DC 0 AC 0
ICPB0 0 xtile.xb0.p DC 0 AC 0
ICPB1 0 xtile.xb1.p DC 0 AC 0

* AC drive of pixel a0's counter node and anode, for the step equation
ICTA0 0 xtile.xa0.c DC 0 AC 0
IANA0 0 anode_a0 DC 0 AC 0

* ------------------------------------------------------------------------------
* Row drivers, 1 kOhm and 1 ns edges
* ------------------------------------------------------------------------------

* time gate
VTG tg_source 0 PWL(0 0 {topen} 0 {topen+1n} {vrow} {tclose} {vrow} {tclose+1n} 0)
RTG tg_source tg 1k
VTGB tgb_source 0 PWL(0 {vrow} {topen} {vrow} {topen+1n} 0 {tclose} 0 {tclose+1n} {vrow})
RTGB tgb_source tgb 1k

* The power-up reset holds every counter from time zero, so the operating
* point finds each counter at the flush level instead of floating.

* row 0, power-up reset, then the read slots at tslot and tread
VRS0 rs0_source 0 PWL(0 0
+ {tslot} 0 {tslot+1n} {vrow} {tslot+tdeselect} {vrow} {tslot+tdeselect+1n} 0
+ {tread} 0 {tread+1n} {vrow} {tread+tdeselect} {vrow} {tread+tdeselect+1n} 0)
RRS0 rs0_source rs_0 1k
VRST0 rst0_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0
+ {tslot+trst} 0 {tslot+trst+1n} {vrow} {tslot+trelease} {vrow} {tslot+trelease+1n} 0
+ {tread+trst} 0 {tread+trst+1n} {vrow} {tread+trelease} {vrow} {tread+trelease+1n} 0)
RRST0 rst0_source rst_0 1k
VVRST0 vrst0_source 0 PWL(0 {vflush} {tflush} {vflush} {tflush+1n} {vrow}
+ {tslot+trst} {vrow} {tslot+trst+1n} {vflush} {tslot+trst+tflush} {vflush} {tslot+trst+tflush+1n} {vrow}
+ {tread+trst} {vrow} {tread+trst+1n} {vflush} {tread+trst+tflush} {vflush} {tread+trst+tflush+1n} {vrow})
RVRST0 vrst0_source vrst_0 1k

* row 1, power-up reset only
VRS1 rs_1 0 0
VRST1 rst1_source 0 PWL(0 {vrow} {treset} {vrow} {treset+1n} 0)
RRST1 rst1_source rst_1 1k
VVRST1 vrst1_source 0 PWL(0 {vflush} {tflush} {vflush} {tflush+1n} {vrow})
RVRST1 vrst1_source vrst_1 1k

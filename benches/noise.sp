* ==============================================================================
* noise.sp  Read noise estimate from .noise and quantisation
* ==============================================================================

* ------------------------------------------------------------------------------
* Method
* ------------------------------------------------------------------------------

* ngspice devices are silent in a transient, so every term is an estimate.
* A short transient gives the step of pixel a0 and the follower gain. Each
* .noise run then holds one phase of the read at its operating point:
*   reset     M4 on, output C, integrated from 0.1 mHz (kT/C of C_T)
*   readout   M4 off, output the column, integrated above the CDS corner
*   clamp     clamps on, output hold_p, integrated from 0.1 mHz
* Every integral stops at 1 GHz. Nothing samples faster, because the phase
* edges take 1 ns and the comparator integrates over 3 to 8 ns.
* The reset and readout terms count twice (signal and reset samples) and the
* clamp term once a side. An AC run gives the sampler gain and the LSB, and
* quantisation adds LSB/sqrt(12). For the comparator, one decision at the end
* of the transient gives the integration window, and the input-referred noise
* of a copy of the input pair, weighted by the window's sinc squared, gives
* its term.

.include $ROOT/benches/filcount_rail.spice
.param vsnom=0.2
.param vcmnom=0.55
.param vrefpnom=0.25
.param topen=0.3u
.param tfirst={topen+2u}
.param nevents=4

* one decision after the last event
* The clock rises 100 ns before the next event would come, the clamps open,
* the N side steps by one LSB, the comparator is enabled and the falling
* clock edge starts the decision.
.param tsettled={tfirst+nevents*1u-100n}
.param tclamp={tsettled+50n}
.param tdac={tsettled+100n}
.param tenable={tsettled+150n}
.param tdecide={tsettled+200n}
.param tcds=450n
.param fupper=1g
.param dl={vdd_lv}

.options num_threads=1

* The counters of unselected pixels float at DC, so the operating points of
* the .noise runs take a 1 TOhm shunt on every node. Its noise lies below
* 1 Hz and it leaks 2 pA at 2 V.
.options rshunt=1e12

.include $ROOT/spice/filcount_readout.spice
.include $ROOT/benches/filcount_spad.spice
.include $ROOT/benches/filcount_bias.spice
.include $ROOT/benches/filcount_rowload.spice

* ------------------------------------------------------------------------------
* Supplies, bias lines and references
* ------------------------------------------------------------------------------

VDD vdd 0 {vdd}
VLV vdd_lv 0 {vdd_lv}
XBIAS vbn vbc vg vq vs vdd 0 filcount_bias
VVS vs_source 0 DC {vsnom} AC 1
RVS vs_source vs 1k
VCM vcm_source 0 {vcmnom}
RCM vcm_source vcm 100
VREFP vrefp_source 0 DC {vrefpnom} AC 0
RREFP vrefp_source vrefp 10
VREFN vrefn_source 0 0
RREFN vrefn_source vrefn 10

* ------------------------------------------------------------------------------
* Pixel a0 on its loaded column
* ------------------------------------------------------------------------------

XTILE col col_b rs rs_off rst rst_off vrst vrst_off tg tgb vq vg vs
+ anode 0 0 0 vdd 0 filcount_tile
XLOAD col 0 filcount_rowload rows=238
XLOADB col_b 0 filcount_rowload rows=238
XSINKB col_b vbn vbc 0 filcount_neighbour_sink
XSPAD anode trigger 0 filcount_spad
VTRIG trigger 0 PULSE(0 1 {tfirst} 0.1n 0.1n 0.5n 1u {nevents})

XREADOUT col vbn vbc phs phr vcm vrefp vrefn clk enable
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13
+ outp outn vdd_lv 0 filcount_readout

* Idle DAC word, P side 511 and N side 512.
VDP0 dp0 0 {dl}
VDP1 dp1 0 {dl}
VDP2 dp2 0 {dl}
VDP3 dp3 0 {dl}
VDP4 dp4 0 {dl}
VDP5 dp5 0 {dl}
VDP6 dp6 0 {dl}
VDP7 dp7 0 {dl}
VDP8 dp8 0 {dl}
VDP9 dp9 0 {dl}
VDP10 dp10 0 0
VDP11 dp11 0 0
VDP12 dp12 0 0
VDP13 dp13 0 0
VDN0 dn0 0 DC 0 PWL(0 0 {tdac} 0 {tdac+1n} {dl})
VDN1 dn1 0 0
VDN2 dn2 0 0
VDN3 dn3 0 0
VDN4 dn4 0 0
VDN5 dn5 0 0
VDN6 dn6 0 0
VDN7 dn7 0 {dl}
VDN8 dn8 0 {dl}
VDN9 dn9 0 {dl}
VDN10 dn10 0 {dl}
VDN11 dn11 0 0
VDN12 dn12 0 0
VDN13 dn13 0 0
VCLK clk_source 0 DC 0 PWL(0 0 {tsettled} 0 {tsettled+1n} {dl} {tdecide} {dl} {tdecide+1n} 0)
RCLK clk_source clk 1k
VENABLE enable_source 0 DC 0 PWL(0 0 {tenable} 0 {tenable+1n} {dl})
RENABLE enable_source enable 1k

* Input pair copy
* The copy has the sizes of the comparator's XM1, XM2 and XMT and stands in
* the integration phase with its tail on and its drains held at 1.0 V. Two
* CCVS give 1 kOhm times the difference of the drain currents.
VPAIRCM pair_cm 0 {vcmnom}
VPAIRIN pair_in pair_cm DC 0 AC 1
VPAIRD pair_drain 0 1.0
VPAIRL pair_left pair_drain 0
VPAIRR pair_right pair_drain 0
XPAIR1 pair_left pair_in pair_tail 0 sg13_lv_nmos w=18u l=0.4u ng=1 m=1
XPAIR2 pair_right pair_cm pair_tail 0 sg13_lv_nmos w=18u l=0.4u ng=1 m=1
XPAIRT pair_tail vdd_lv 0 0 sg13_lv_nmos w=0.7u l=1.5u ng=1 m=1
HPAIRL pair_out pair_mid VPAIRL 1k
HPAIRR pair_mid 0 VPAIRR -1k

* ------------------------------------------------------------------------------
* Inner pixel nodes
* ------------------------------------------------------------------------------

* Every probe of a node inside the tile is here, so that the names can follow
* the extracted tile. The buffer copies a node to the top level and adds no
* noise.
ECA0 c_a0 0 xtile.xa0.c 0 1

* ------------------------------------------------------------------------------
* Row lines and phases
* ------------------------------------------------------------------------------

* DC values hold the .noise phases, which the control block alters.
VRS rs_source 0 DC {vrow}
RRS rs_source rs 1k
VRST rst_source 0 DC 0 PWL(0 0 0.1u 0 0.101u {vrow} 0.18u {vrow} 0.181u 0)
RRST rst_source rst 1k
VVRST vrst_source 0 DC {vrow} PWL(0 {vrow} 0.1u {vrow} 0.101u {vflush} 0.12u {vflush} 0.121u {vrow})
RVRST vrst_source vrst 1k
VRSOFF rs_off 0 0
VRSTOFF rst_off 0 0
VVRSTOFF vrst_off 0 {vrow}
VTG tg_source 0 DC 0 PWL(0 0 {topen} 0 {topen+1n} {vrow})
RTG tg_source tg 1k
VTGB tgb_source 0 DC {vrow} PWL(0 {vrow} {topen} {vrow} {topen+1n} 0)
RTGB tgb_source tgb 1k
VPHS phs_source 0 DC {vrow} PWL(0 {vrow} {tclamp} {vrow} {tclamp+1n} 0)
RPHS phs_source phs 1k
VPHR phr_source 0 DC {vrow} PWL(0 {vrow} {tclamp} {vrow} {tclamp+1n} 0)
RPHR phr_source phr 1k

.csparam vrow_value={vrow}
.csparam before_time={tfirst-100n}
.csparam settled_time={tsettled}
.csparam decide_time={tdecide}
.csparam event_count={nevents}
.csparam corner_frequency={1/(2*3.14159265*tcds)}
.csparam reference={vrefpnom}
.csparam upper_frequency={fupper}
.csparam drain_level={0.95*vdd_lv}
.csparam output_level={0.9*vdd_lv}

.control
save v(c_a0) v(col) v(xreadout.xcomp.right_drain) v(xreadout.xcomp.right)

* Values cross from one analysis plot to the next as variables.

* gain chain, four events with the row selected, then one decision
* The N side steps by one LSB after the clamps open, so the right side of
* the latch falls.
let stop = decide_time + 200n
tran 1n $&stop 0 5n
meas tran c_before find v(c_a0) at=$&before_time
meas tran c_after find v(c_a0) at=$&settled_time
meas tran col_before find v(col) at=$&before_time
meas tran col_after find v(col) at=$&settled_time
let step_v = (c_before - c_after)/event_count
let follower_gain = (col_before - col_after)/(c_before - c_after)
set step_v = "$&step_v"
set follower_gain = "$&follower_gain"
set reset_level = "$&c_before"
let window_from = decide_time - 10n
meas tran window_start when v(xreadout.xcomp.right_drain)=drain_level fall=1 from=$&window_from
meas tran window_end when v(xreadout.xcomp.right)=output_level fall=1 from=$&window_from
let window = window_end - window_start
set window = "$&window"
save all

* comparator, input pair copy over the integration window
noise v(pair_out) vpairin dec 20 1k 20g
* The first .noise run of the deck leaves its spectrum in plot noise1.
setplot noise1
let phase = pi*frequency*$window
let weighted = inoise_spectrum^2*(sin(phase)/phase)^2
let total = integ(weighted)
let comparator_v = sqrt(total[length(total) - 1])
set comparator_v = "$&comparator_v"

* reset phase, M4 on with C at its reset level
alter vvrst dc = $reset_level
alter vrst dc = $&vrow_value
noise v(c_a0) vvs dec 10 1e-4 $&upper_frequency
set reset_rms = "$&onoise_total"

* readout phase, M4 off and the clamps closed
alter vrst dc = $reset_level
noise v(col) vvs dec 10 $&corner_frequency $&upper_frequency
set readout_rms = "$&onoise_total"

* clamp phase, P side
noise v(xreadout.hold_p) vvs dec 10 1e-4 $&upper_frequency
set clamp_rms = "$&onoise_total"

* sampler gain, pixel follower driven through M4
alter vphs dc = 0
alter vphr dc = 0
alter vrst dc = $&vrow_value
alter vvrst ac = 1
ac lin 1 10k 10k
let sampler_gain = mag(v(xreadout.hold_p))/mag(v(col))
set sampler_gain = "$&sampler_gain"

* LSB from one side's array at the idle word
alter vvrst ac = 0
alter vrefp ac = 1
ac lin 1 10k 10k
let lsb_v = mag(v(xreadout.hold_n))*$&reference/256
set lsb_v = "$&lsb_v"

* terms in events
let hold_step = $step_v*$follower_gain*$sampler_gain
let reset_events = sqrt(2)*$reset_rms/$step_v
let readout_events = sqrt(2)*$readout_rms/($step_v*$follower_gain)
let clamp_events = sqrt(2)*$clamp_rms/hold_step
let quantisation_events = $lsb_v/sqrt(12)/hold_step
let comparator_events = $comparator_v/hold_step
let noise_events = sqrt(reset_events^2 + readout_events^2 + clamp_events^2 + comparator_events^2 + quantisation_events^2)
let step_mv = $step_v*1000
let lsb_mv = $lsb_v*1000
echo "step_mv = $&step_mv"
echo "follower_gain = $follower_gain"
echo "sampler_gain = $sampler_gain"
echo "lsb_mv = $&lsb_mv"
echo "reset_events = $&reset_events"
echo "readout_events = $&readout_events"
echo "clamp_events = $&clamp_events"
let window_ns = $window*1e9
let comparator_uv = $comparator_v*1e6
echo "window_ns = $&window_ns"
echo "comparator_uv = $&comparator_uv"
echo "comparator_events = $&comparator_events"
echo "quantisation_events = $&quantisation_events"
echo "noise_events = $&noise_events"
.endc
.end

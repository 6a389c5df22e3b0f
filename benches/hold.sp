hold bench
* ==============================================================================
* hold.sp  Capacitance of the two hold nodes in the readout
* ==============================================================================
* Both clamps hold their nodes at VCM, the comparator is idle and every DAC
* control sits at the sampling word. An AC current into each hold node in
* turn gives its capacitance as Im(1/v)/w, which the clamp's conductance
* leaves alone. Well below the LSB side's clamp corner the bridge counts
* whole, on both sides alike.

.options method=gear reltol=1e-4 num_threads=1
.include $ROOT/benches/filcount_rail.spice
.param fhold=100k

.include $ROOT/spice/filcount_readout.spice

* Supplies, references and bias lines
VLV vdd_lv 0 {vdd_lv}
VCM vcm 0 0.55
VRP vrefp 0 0.25
VRN vrefn 0 0
VBN vbn 0 0
VBC vbc 0 0

* Column at its signal level, clamps closed, comparator idle
VCOL col_source 0 1.2
RCOL col_source col 1k
VPHS phs 0 {vrow}
VPHR phr 0 {vrow}
VCLK clk 0 {vdd_lv}
VEN enable 0 0

* Four thermometer elements high on both sides, a word of 512
VHIGH high 0 {vdd_lv}
XREADOUT col vbn vbc phs phr vcm vrefp vrefn clk enable
+ 0 0 0 0 0 0 0 0 0 0 high high high high
+ 0 0 0 0 0 0 0 0 0 0 high high high high
+ outp outn vdd_lv 0 filcount_readout

* AC drive of each hold node, idle until its turn
IHP 0 xreadout.hold_p DC 0 AC 0
IHN 0 xreadout.hold_n DC 0 AC 0

.csparam frequency_hz={fhold}

.control
alter ihp acmag = 1
ac lin 1 $&frequency_hz $&frequency_hz
let hold_p = imag(1/v(xreadout.hold_p))/(2*pi*real(frequency))*1e15
set hold_p_ff = "$&hold_p"
alter ihp acmag = 0
alter ihn acmag = 1
ac lin 1 $&frequency_hz $&frequency_hz
let hold_n = imag(1/v(xreadout.hold_n))/(2*pi*real(frequency))*1e15
set hold_n_ff = "$&hold_n"
let hold_match_pct = abs($hold_p_ff - $hold_n_ff)/(($hold_p_ff + $hold_n_ff)/2)*100
echo "hold_p_ff = $hold_p_ff"
echo "hold_n_ff = $hold_n_ff"
echo "hold_match_pct = $&hold_match_pct"
.endc
.end

count bench
* ==============================================================================
* count.sp  Whole column counting 0 to 40 events
* ==============================================================================

* Pixel a0 of tile k counts 10 k events in one exposure of 40 us and is read
* as row k.
.param exposure=40u

* Solve with KLU. The default sparse solver stopped with "timestep too
* small" during the comparator's regeneration at steps of 5 ns.
.options klu
.include $ROOT/benches/filcount_frame.spice

* ------------------------------------------------------------------------------
* Events, 1 us apart at the same instants in every tile
* ------------------------------------------------------------------------------

* Row k counts 10 k events.
XEVENTS0 trigger0 0 filcount_events first={tfirst} count=0
XEVENTS1 trigger1 0 filcount_events first={tfirst} count=10
XEVENTS2 trigger2 0 filcount_events first={tfirst} count=20
XEVENTS3 trigger3 0 filcount_events first={tfirst} count=30
XEVENTS4 trigger4 0 filcount_events first={tfirst} count=40

.control
* only the nodes that the measures read
save v(code) v(done) v(rs4) v(col) v(tg) v(tgb) v(rst4) v(vrst4) v(vq) v(vg) v(vs)
+ v(phs) v(phr) v(vcm) v(anode4) v(c_0) v(c_4) v(x_4) v(p_4) v(m7s_4)
+ v(hold_p) v(hold_n) v(lsbside_p) v(lsbside_n) v(sink_4) v(vbn) v(vbc) v(vdd_pixel)
+ i(vpix) i(vsinkb) i(vlv) i(vrefp)

* Steps of up to 20 ns cross the exposure between events.
tran 0.5n $&stop_time 0 20n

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

step bench
* ==============================================================================
* step.sp  Counter step of one tile pixel over 20 events
* ==============================================================================
* Pixel a0 counts 20 events 1 us apart at V_S = 0.2 V with its column loaded
* by the other rows and the readout strip. Its exposure starts at the reset
* of its own read slot, the gate opens once the row is deselected, and the
* first event comes 2 us after opening. Row 0 is read again 1 us after the
* last event. A mismatch sample counts the first two events only.

.include $ROOT/benches/filcount_rail.spice
.param vsnom=0.2
.options method=gear reltol=1e-4 num_threads=1

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tslot=0.1u
.param topen={tslot+2u}
.param tfirst={topen+2u}
.param nevents=20
.param tread={tfirst+nevents*1u}
.param tclose={tread+2u}

.include $ROOT/benches/filcount_fixture.spice

.csparam first_time={tfirst}
.csparam open_time={topen}
.csparam read_time={tread}
.csparam signal_time={tsignal}
.csparam reset_time={trst}
.csparam reference_time={treference}
.csparam event_count={nevents}

.control
save v(c_a0) v(p_a0) v(x_a0) v(anode_a0) v(col_a) v(vs) v(vg)

* two events in a mismatch sample
* A mismatch sample draws a threshold shift for every kit device, which a
* corner run leaves at zero, so the shift of the VG replica tells them apart.
* Over 30 samples at tt, the step over the first two events keeps within
* 0.1 % of each sample's 20-event step and the spread within 0.5 % of its
* value, while the corner runs keep the mean over twenty.
let shift = @n.xbias.xdg0.nsg13_hv_nmos[delvto]
if shift ne 0
  alterparam nevents=2
  reset
end

set first = "$&first_time"
set read = "$&read_time"
set events = "$&event_count"

* ------------------------------------------------------------------------------
* Events at nominal M6
* ------------------------------------------------------------------------------

* Steps of up to 20 ns cross the exposure between events.
let stop = read_time + 1u
tran 1n $&stop 0 20n

let before_first = $first - 50n
let after_first = $first + 950n
let after_last = $first + ($events - 1)*1u + 950n
let gate_closed = open_time - 50n
let before_select = $read - 10n
let signal_sample = $read + signal_time
let before_reset = $read + reset_time - 1n
let reset_sample = $read + reference_time
meas tran c_start find v(c_a0) at=$&before_first
meas tran c_first find v(c_a0) at=$&after_first
meas tran c_end find v(c_a0) at=$&after_last
meas tran p_start find v(p_a0) at=$&before_first
meas tran vs_start find v(vs) at=$&before_first
meas tran vg_start find v(vg) at=$&before_first
meas tran x_closed find v(x_a0) at=$&gate_closed
meas tran dwell trig v(anode_a0) val=1 rise=1 targ v(anode_a0) val=1 fall=1
meas tran c_unselected find v(c_a0) at=$&before_select
meas tran c_signal find v(c_a0) at=$&signal_sample
meas tran col_sig find v(col_a) at=$&signal_sample
meas tran col_late find v(col_a) at=$&before_reset
meas tran col_rst find v(col_a) at=$&reset_sample

let step_mv = (c_start - c_end)/$events*1000
let first_step_mv = (c_start - c_first)*1000
let p_offset_mv = (p_start - vs_start)*1000
let dwell_ns = dwell*1e9
let col_settle_uv = abs(col_late - col_sig)*1e6
let selection_step_mv = (c_unselected - c_signal)*1000
echo "step_mv = $&step_mv"
echo "first_step_mv = $&first_step_mv"
echo "reset_v = $&c_start"
echo "end_v = $&c_end"
echo "p_offset_mv = $&p_offset_mv"
echo "x_closed_v = $&x_closed"
echo "vg_v = $&vg_start"
echo "dwell_ns = $&dwell_ns"
echo "col_signal_v = $&col_sig"
echo "col_reset_v = $&col_rst"
echo "col_settle_uv = $&col_settle_uv"
echo "selection_step_mv = $&selection_step_mv"

.endc
.end

droop bench
* ==============================================================================
* droop.sp  Counter droop over a 20 us hold after 20 events
* ==============================================================================
* Pixel a0 counts 20 events 1 us apart, then the gate closes and the counter
* holds for 20 us. The drift of C is given in events of the run's own step.

.include $ROOT/benches/filcount_rail.spice
.param vsnom=0.2
.options method=gear reltol=1e-4 num_threads=1

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The row is not read again, so its second slot lies past the run.
.param tslot=0.1u
.param topen={tslot+2u}
.param tfirst={topen+2u}
.param nevents=20
.param tclose={tfirst+nevents*1u}
.param thold=20u
.param tread=1

.include $ROOT/benches/filcount_fixture.spice

.csparam first_time={tfirst}
.csparam close_time={tclose}
.csparam hold_time={thold}
.csparam event_count={nevents}

.control
save v(c_a0)
let hold_end = close_time + hold_time
let stop = hold_end + 10n
* Steps of up to 20 ns cross the exposure and the hold.
tran 1n $&stop 0 20n
let before_first = first_time - 50n
let before_close = close_time - 50n
meas tran c_start find v(c_a0) at=$&before_first
meas tran c_hold find v(c_a0) at=$&before_close
meas tran c_end find v(c_a0) at=$&hold_end
let step = (c_start - c_hold)/event_count
let droop_events = abs(c_end - c_hold)/step
let hold_change_mv = (c_end - c_hold)*1000
echo "droop_events = $&droop_events"
echo "hold_change_mv = $&hold_change_mv"
.endc
.end

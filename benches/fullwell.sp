fullwell bench
* ==============================================================================
* fullwell.sp  Whole column counting 40 to 80 events
* ==============================================================================

* Pixel a0 of tile k counts 40 + 10 k events in one exposure of 80 us and is
* read as row k. The run is long, so it stays outside CI.
.param exposure=80u

* Solve with KLU, as the count deck does.
.options klu
.include $ROOT/benches/filcount_frame.spice

* ------------------------------------------------------------------------------
* Events, 1 us apart at the same instants in every tile
* ------------------------------------------------------------------------------

* Row k counts 40 + 10 k events.
XEVENTS0 trigger0 0 filcount_events first={tfirst} count=40
XEVENTS1 trigger1 0 filcount_events first={tfirst} count=50
XEVENTS2 trigger2 0 filcount_events first={tfirst} count=60
XEVENTS3 trigger3 0 filcount_events first={tfirst} count=70
XEVENTS4 trigger4 0 filcount_events first={tfirst} count=80

.control
* only the nodes that the measures read
save v(code) v(col) v(c_4)

* Steps of up to 20 ns cross the exposure between events.
tran 0.5n $&stop_time 0 20n

* codes 1700 ns into each row, column at each signal sample
let row = 0
foreach events 40 50 60 70 80
  let at = read_start + row*row_period + 1.7e-6
  meas tran code_events_$events find v(code) at=$&at
  let sample = read_start + row*row_period + signal_time - 10n
  meas tran column_v_$events find v(col) at=$&sample
  let row = row + 1
end
.endc
.end

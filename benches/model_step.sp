* ==============================================================================
* model_step.sp  Counter level of one tile pixel over 60 events
* ==============================================================================
* Pixel a0 counts 60 events 1 us apart at V_S = 0.2 V on its loaded column,
* and the counter level is read before the first event and after each one.
* The model bench fits the shrinking step to these levels. It writes the
* corner's header and netlist in front of this deck.

.include $ROOT/benches/filcount_rail.spice
.param vsnom=0.2
.options num_threads=1

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tslot=0.1u
.param topen={tslot+2u}
.param tfirst={topen+2u}
.param nevents=60
.param tread={tfirst+nevents*1u}
.param tclose={tread+2u}

.include $ROOT/benches/filcount_fixture.spice

.csparam first_time={tfirst}
.csparam event_count={nevents}

.control
save v(c_a0)

* Steps of up to 20 ns between events keep the 60 us short to simulate.
let stop = first_time + event_count*1u
tran 1n $&stop 0 20n

* level before the first event and 950 ns after each event
let before_first = first_time - 50n
meas tran level_0 find v(c_a0) at=$&before_first
let event = 1
while event <= event_count
  let at = first_time + (event - 1)*1u + 950n
  set event = "$&event"
  meas tran level_$event find v(c_a0) at=$&at
  let event = event + 1
end
.endc
.end

* ==============================================================================
* filcount_rail.spice  Row-driver rail and flush level at each corner
* ==============================================================================
* The row-driver rail is 3.20 V within 0.05 V and never above VDD, and in
* dropout it sits up to 20 mV under VDD. Every deck takes the top of that
* tolerance at the 3.63 V corners, where the hv gates see the most stress,
* and the bottom at the 2.97 V corners, where the column has the least room.
* VRST's flush level is 0.40 V and at least 0.35 V. During the flush C sits
* at that level under M7's drain at VDD, so the 3.63 V corners take the
* minimum, where M7 sees 3.28 V from gate to drain.
.param vrow={vdd > 3.4 ? 3.25 : (vdd < 3.2 ? min(3.15, vdd - 0.02) : 3.2)}
.param vflush={vdd > 3.4 ? 0.35 : 0.4}

* ==============================================================================
* filcount_spad.spice  SPAD bench model with triggered passive avalanche
* ==============================================================================
* The cathode sits at V_BD + V_EB, an AC ground, so
* the junction capacitance returns to vss. A trigger above 0.5 V sets the
* avalanche, which pulls the anode towards V_EB through the series resistance.
* Once the trigger has fallen, the avalanche quenches as soon as its current
* drops below the latching current, which the pixel's M1 must allow.

.subckt filcount_spad anode trigger vss
.param veb=2 cj=30f rs=1k ilatch=100u

* junction
CJ anode vss {cj}

* avalanche state, 0 or 1
CST state vss 10f
RLEAK state vss 1e12
BST vss state I = 1m*((1-v(state,vss))*0.5*(1+tanh((v(trigger,vss)-0.5)/0.02))
+ - v(state,vss)*0.5*(1-tanh((v(trigger,vss)-0.5)/0.02))
+ *0.5*(1+tanh(({ilatch}-v(state,vss)*({veb}-v(anode,vss))/{rs})/(0.1*{ilatch}))))

* avalanche current
BAV vss anode I = v(state,vss)*({veb}-v(anode,vss))/{rs}

.ends filcount_spad

* Events of one SPAD, count pulses 1 us apart from first
* Each pulse is a corner of one repeated PWL, because a PULSE train lost
* pulses at steps past 5 ns. The window passes the train until half a
* microsecond after the last pulse.
.subckt filcount_events trigger vss
.param first=1u count=0
VTRAIN train vss PWL(0 0 0.5u 0 0.5001u 1 0.5006u 1 0.5007u 0 1u 0) r=0 td={first-0.5u}
BWINDOW trigger vss V = v(train,vss)*(time < {first+count*1u-0.5u} ? 1 : 0)
.ends filcount_events

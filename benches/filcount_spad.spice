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

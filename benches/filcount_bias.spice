* ==============================================================================
* filcount_bias.spice  Bench bias lines from reference currents
* ==============================================================================
* VS is an input, which the bench drives through its own source impedance.
* Each line is an ideal reference current into a diode-connected sg13_hv
* device that replicates the device it biases.

.subckt filcount_bias vbn vbc vg vq vs vdd vss
.param ibn=6u ibc=6u ig=15n iq=20u

* column sink, VBN
IBN vdd vbn {ibn}
XDN vbn vbn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1 $ replica of the sink

* column cascode, VBC
* A quarter of the cascode's W/L leaves the sink about one overdrive of drain room.
IBC vdd vbc {ibc}
XDC vbc vbc vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1 $ wide-swing cascode bias

* discharge device, VG
* The replica's source sits at V_S so that M6 tracks process and temperature.
* Its ten units are separate instances, because copies made with m share one
* mismatch draw. IG is 15 nA a unit so that an M6 drawn 4.5 sigma weak still
* returns P to V_S between events, and one drawn 4.5 sigma strong still takes
* only a few percent of the step during the anode dwell.
IG vdd vg {10*ig}
XDG0 vg vg vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG1 vg vg vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG2 vg vg vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG3 vg vg vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG4 vg vg vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG5 vg vg vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG6 vg vg vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG7 vg vg vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG8 vg vg vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG9 vg vg vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size

* quench device, VQ
IQ vdd vq {iq}
XDQ vq vq vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 $ replica of M1

* line decoupling
* VG carries no capacitor because 50 nA would take microseconds to charge it.
CBN vbn vss 1p
CBC vbc vss 1p
CQ vq vss 1p

.ends filcount_bias

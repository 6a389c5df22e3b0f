* ==============================================================================
* filcount_bias.spice  Bench bias lines from reference currents
* ==============================================================================
* VS is an input, which the bench drives through its own source impedance.
* Each line is an ideal reference current into a diode-connected sg13_hv
* device that replicates the device it biases. VG is buffered from its
* replica and decoupled as the sensor's generator must drive it.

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
IG vdd replica {10*ig}
XDG0 replica replica vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG1 replica replica vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG2 replica replica vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG3 replica replica vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG4 replica replica vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG5 replica replica vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG6 replica replica vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG7 replica replica vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG8 replica replica vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size
XDG9 replica replica vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ unit of M6's size

* VG buffer and decoupling
* The generator must drive VG from at most 10 Ohm and decouple it to ground
* by at least 100 nF over a QVGA array, which is 1.3 pF a pixel. The gate
* edges then move VG by about 10 mV, which changes M6's current by less than
* its one-sigma mismatch, and VG settles with a time constant of 1 us, half
* the wait from the opening to the first event. A tile holds 4 of the
* array's 76800 pixels, so the bench gives the pixels it places that share
* of the drive and of the capacitor, at exactly the limits. A deck with more
* than one tile sets pixels to their count.
* The capacitor returns to ground, where the row drivers return the edges'
* charge. Taken to VS, it would put that charge on V_S, which sets the step.
.param pixels=4 array=76800
EG buffered vss replica vss 1 $ buffer of the replica
RG buffered vg {10*array/pixels} $ drive limit, 192 kOhm for one tile
CG vg vss {100n*pixels/array} $ decoupling limit, 5.2 pF for one tile

* quench device, VQ
IQ vdd vq {iq}
XDQ vq vq vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 $ replica of M1

* line decoupling
CBN vbn vss 1p
CBC vbc vss 1p
CQ vq vss 1p

.ends filcount_bias

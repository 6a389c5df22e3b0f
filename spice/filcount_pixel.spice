* ==============================================================================
* filcount_pixel.spice  CTA counting pixel with time gate and readout
* ==============================================================================
* The counter node is c, the follower source x and the gated charge node p.

.subckt filcount_pixel anode col rs rst vrst tg tgb vq vg vs vdd vss

* quench and recharge
XM1 anode vq vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 $ about 20 uA at VQ, short anode dwell

* charge transfer amplifier
XM5 c anode x vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1 $ small overlap, DIBL below 0.03 event
XM2 x tg p vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1 $ minimum channel charge, gate on row rail
* M3's drain joins its gate on TGB, a row line that never exceeds 3.3 V. Its
* source still holds X at TGB less one threshold, as a drain on VDD did.
XM3 tgb tgb x vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1 $ holds X high, gate on row rail
XM6 p vg vs vss sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ 0.79 um2 holds ln(I) spread under 0.3 at ss_cold

* counter capacitor and flushed reset
XMC c vss cap_cmim w=12.1u l=10.65u $ 129 um2 for 193 fF, all that the 13 um pitch leaves
XM4 vrst rst c vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1 $ gate on row rail

* readout follower and row select
XM7 vdd c m7s vss sg13_hv_nmos w=3u l=1u ng=1 m=1 $ small overlap at 6 uA, low 1/f noise
XM8 m7s rs col vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 $ drop below 30 mV at 6 uA

.ends filcount_pixel

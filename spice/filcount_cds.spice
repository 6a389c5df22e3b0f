* ==============================================================================
* filcount_cds.spice  One side of the capacitive CDS sampler
* ==============================================================================
* The column is placed twice, P side clamped by PHS and N side by PHR. Both
* placements are drawn alike, so clamp injection and column coupling stay
* common mode. The clamp gate swings 0 to the row rail, so the clamp is a
* thick-oxide device at L of at least 0.6 um.

.subckt filcount_cds col hold clamp vcm vss

* Sampling capacitor
* 22.3 um square gives 746 fF of area and 3.6 fF of perimeter, about 0.75 pF.
XCS hold col cap_cmim w=22.3u l=22.3u                          $ C_S

* Clamp to VCM
XMC hold clamp vcm vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1     $ row-rail gate needs L of 0.6 um, settles 2.3 pF in 10 ns

.ends filcount_cds

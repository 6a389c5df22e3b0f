* ==============================================================================
* filcount_cds.spice  Capacitive CDS sampler with hv clamps
* ==============================================================================
* Each side couples the column into its hold node through C_S. PHS clamps
* hold_p and PHR clamps hold_n to VCM. The clamp gates swing 0 to 3.3 V, so
* the clamps are thick-oxide devices. Both sides are drawn alike so that clamp
* injection and column coupling stay common mode.

.subckt filcount_cds col hold_p hold_n phs phr vcm vss

* Sampling capacitors
* 22.3 um square gives 746 fF of area and 3.6 fF of perimeter, about 0.75 pF.
XCSP hold_p col cap_cmim w=22.3u l=22.3u          $ C_S of the P side
XCSN hold_n col cap_cmim w=22.3u l=22.3u          $ C_S of the N side

* Clamps to VCM
XMCP hold_p phs vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1   $ 2.7 V overdrive settles 2.3 pF in 10 ns, 1 fC injection
XMCN hold_n phr vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1   $ matched to XMCP so injection is common mode

.ends filcount_cds

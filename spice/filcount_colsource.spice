* ==============================================================================
* filcount_colsource.spice  Cascoded 6 uA column current sink
* ==============================================================================
* VBN and VBC come from the wide-swing bias lines.

.subckt filcount_colsource col vbn vbc vss
XMC col vbc mid vss sg13_hv_nmos w=4u l=1u ng=1 m=1 $ cascode, small overdrive for compliance
XMS mid vbn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1 $ sink, about 0.15 V overdrive
.ends filcount_colsource

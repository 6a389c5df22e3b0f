* Extracted sampler side in miniature, for tests/test_capacitors.tcl
X0 vcm clamp hold vss sg13_hv_nmos w=0.6u l=0.6u
X1 hold col cap_cmim l=22.3u w=22.3u
Cw1 col hold 1.81e-15
Cw2 hold vss 3.73e-15

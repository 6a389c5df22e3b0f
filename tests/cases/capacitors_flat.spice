* Readout strip in miniature as extracted, for tests/test_capacitors.tcl
.subckt other hold_p xdacp_lsbside
C0 hold_p xdacp_lsbside 9e-15
.ends other
.subckt filcount_readout col phs phr vrefp vrefn vss
X1 xdacp_lsbside hold_p cap_cmim l=5.89u w=5.88u
X2 vrefn xdacp_lsbside cap_cmim l=4u w=4u
X3 xdacp_plate13 hold_p cap_cmim l=5.66u w=5.66u
X4 xdacp_lsbside xdacp_plate4 cap_cmim l=4u w=4u
X5 hold_p col cap_cmim l=22.3u w=22.3u
X6 hold_n xdacn_lsbside cap_cmim l=5.89u w=5.88u
X7 xdacn_lsbside vrefn cap_cmim l=4u w=4u
X8 hold_n xdacn_plate13 cap_cmim l=5.66u w=5.66u
X9 xdacn_plate4 xdacn_lsbside cap_cmim l=4u w=4u
X10 col hold_n cap_cmim l=22.3u w=22.3u
X11 xcomp_left_drain vss cap_cmim l=10.6u w=10.6u
X12 xdacp_plate13 xdacp_true13 vrefp vss sg13_lv_nmos w=0.6u l=0.13u
Cw1 hold_p xdacp_plate12 7.4e-16
Cw2 xdacn_plate12 hold_n 0.74f
Cw3 xdacp_lsbside vss 1.25e-14
Cw4 vss xdacn_lsbside
+ 1.25e-14
Cw5 xdacp_plate3 hold_p 2e-17
Cw6 hold_n xdacn_plate3 2e-17
Cw7 xdacp_comp13 xdacp_true13 3e-17
Cw8 hold_p vss 1.7e-15
Cw9 vss hold_n 2.2e-15
Cw10 col hold_p 1.81e-15
Cw11 hold_n col 1.9e-15
Cw12 hold_p hold_n 1e-16
.ends filcount_readout

* A wire whose value is no number.
.subckt other hold_p xdacp_lsbside
C0 hold_p xdacp_lsbside 9e-15
.ends other
.subckt filcount_readout col hold_p hold_n vss
X0 xdacp_lsbside hold_p cap_cmim l=5.89u w=5.88u
X1 xdacn_lsbside hold_n cap_cmim w=5.88u l=5.89u
X2 hold_p xdacp_plate5 cap_cmim l=5.66u w=5.66u
X3 hold_n xdacn_plate5 cap_cmim l=5.66u w=5.66u
Cw0 hold_p xdacp_lsbside 5e-16
Cw1 xdacp_lsbside hold_p 0.3f
Cw2 hold_n xdacn_lsbside 8.5e-16
Cw3 hold_p vss 10e-15
Cw4 hold_n vss 12x
Cw5 xdacp_lsbside vss 6e-15
Cw6 xdacn_lsbside vss 7e-15
Cw7 col vss 1.2e-13
Cw8 col hold_p 2e-15
Cw9 hold_p xdacp_plate5 0.7f
Cw10 xdacn_plate5 hold_n 7e-16
.ends filcount_readout

* A wire with a value that is no number
X1 hold_p xdacp_plate13 cap_cmim l=5.66u w=5.66u
X2 hold_n xdacn_plate13 cap_cmim l=5.66u w=5.66u
Cw1 hold_p vss 1.7e-15x

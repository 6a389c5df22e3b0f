* A kit capacitor on array nets that no element joins
X1 hold_p xdacp_plate13 cap_cmim l=5.66u w=5.66u
X2 hold_n xdacn_plate13 cap_cmim l=5.66u w=5.66u
X3 xdacp_plate13 vss cap_cmim l=4u w=4u

* Extracted CDAC side in miniature, for tests/test_capacitors.tcl
X1 hold plate13 cap_cmim l=5.66u w=5.66u
X2 lsbside plate4 cap_cmim l=4u w=4u
X3 lsbside hold cap_cmim w=5.88u l=5.89u
X4 lsbside vrefn cap_cmim w=4u l=4u
X5 vss vss cap_cmim l=4u w=4u
X6 plate13 true13 vrefp vss sg13_lv_nmos w=0.6u l=0.13u
Cw1 hold vss 1.7e-15
Cw2 lsbside vss 1.25e-14
Cw3 plate12 hold 7.4e-16
Cw4 hold plate3 2e-17
Cw5 lsbside plate4 5.3e-16
Cw6 comp13 true13 3e-17
Cw7 lsbside vrefn 4e-17

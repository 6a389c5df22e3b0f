* A wire with a value that is no number
X1 hold plate13 cap_cmim l=5.66u w=5.66u
Cw1 hold vss 1.7e-15x

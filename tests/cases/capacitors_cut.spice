* A wire cut short before its value
X1 hold plate13 cap_cmim l=5.66u w=5.66u
Cw1 hold vss

* A kit capacitor on nets that no CDAC element joins
X1 hold plate13 cap_cmim l=5.66u w=5.66u
X2 plate13 vss cap_cmim l=4u w=4u

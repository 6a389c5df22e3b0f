* Readout strip in miniature as its schematic, for tests/test_capacitors.tcl
.subckt filcount_cdac hold clamp vrefp vrefn vss
XCB lsbside hold cap_cmim w=5.88u l=5.89u   $ bridge
XCD lsbside vrefn cap_cmim w=4u l=4u
XC13_0 hold plate13 cap_cmim w=5.66u l=5.66u
XC4_0 lsbside plate4 cap_cmim w=4u l=4u
XSP13 plate13 true13 vrefp vss sg13_lv_nmos w=0.6u l=0.13u
XMCL lsbside clamp vrefn vss sg13_hv_nmos w=0.3u l=0.6u
Cw1 plate12 hold 7.4e-16
Cw2 lsbside vss 1.25e-14
Cw3 hold plate3 2e-17
Cw4 comp13 true13 3e-17
.ends filcount_cdac

.subckt filcount_cds col hold clamp vss
XCS hold col cap_cmim w=22.3u l=22.3u
XMC hold clamp vss vss sg13_hv_nmos w=0.6u l=0.6u
.ends filcount_cds

.subckt filcount_comparator inp inn vss
XCL left_drain vss cap_cmim w=10.6u l=10.6u
XM1A left_drain inp tail vss sg13_lv_nmos w=9u l=0.4u
XM2A right_drain inn tail vss sg13_lv_nmos w=9u l=0.4u
.ends filcount_comparator

.subckt filcount_readout col phs phr vrefp vrefn vss
XDACP hold_p phs vrefp vrefn vss filcount_cdac
XCDSP col hold_p phs vss filcount_cds
XCOMP hold_p hold_n vss filcount_comparator
XCDSN col hold_n phr vss filcount_cds
XDACN hold_n phr vrefp vrefn
+ vss filcount_cdac
Cw1 hold_p vss 1.7e-15
Cw2 vss hold_n 2.2e-15
Cw3 col hold_p 1.81e-15
Cw4 hold_n col 1.9e-15
Cw5 hold_p hold_n 1e-16
.ends filcount_readout

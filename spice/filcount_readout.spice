* ==============================================================================
* filcount_readout.spice  Readout strip, source to N CDAC
* ==============================================================================
* The strip stacks its blocks along the column in this order and mirrors them
* about the comparator, so hold_p and hold_n have the same shape and load.

.include filcount_colsource.spice
.include filcount_cdac.spice
.include filcount_cds.spice
.include filcount_comparator.spice

.subckt filcount_readout col vbn vbc phs phr vcm vrefp vrefn clk enable
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13
+ outp outn vdd_lv vss

* Column sink
XSOURCE col vbn vbc vss filcount_colsource

* P side, clamped with the signal sample
XDACP hold_p phs dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13
+ vcm vrefp vrefn vdd_lv vss filcount_cdac
XCDSP col hold_p phs vcm vss filcount_cds

* Comparator
XCOMP hold_p hold_n clk enable outp outn vdd_lv vss filcount_comparator

* N side, clamped with the reset sample
XCDSN col hold_n phr vcm vss filcount_cds
XDACN hold_n phr dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13
+ vcm vrefp vrefn vdd_lv vss filcount_cdac

.ends filcount_readout

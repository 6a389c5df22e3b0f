* ==============================================================================
* filcount_column.spice  Column readout joining source, sampler and SAR
* ==============================================================================

.subckt filcount_column col vbn vbc phs phr vcm vrefp vrefn clk enable
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13
+ outp outn vdd_lv vss

* column sink
XSOURCE col vbn vbc vss filcount_colsource

* correlated double sampler, one side each
XCDSP col hold_p phs vcm vss filcount_cds
XCDSN col hold_n phr vcm vss filcount_cds

* capacitive DACs, P side clamped with the signal sample
XDACP hold_p phs dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13
+ vcm vrefp vrefn vdd_lv vss filcount_cdac
XDACN hold_n phr dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13
+ vcm vrefp vrefn vdd_lv vss filcount_cdac

* comparator
XCOMP hold_p hold_n clk enable outp outn vdd_lv vss filcount_comparator

.ends filcount_column

* ==============================================================================
* filcount_comparator.spice  StrongARM comparator with SR output latch
* ==============================================================================
* The latch evaluates while CLK is low and enable is high. Otherwise it is held
* in precharge, draws only leakage and puts no latch edge on the hold nodes.
* The SR latch behind it keeps the decision through the precharge phase.
* A decision with inp above inn pulls left low and sets outp.

.subckt filcount_comparator inp inn clk enable outp outn vdd_lv vss

* Clock gating
XNE disable enable vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1           $ minimum inverter
XPE disable enable vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* The NOR output is high only while CLK is low and enable is high.
XNG1 evaluate_early clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1          $ NOR pull-down, minimum
XNG2 evaluate_early disable vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1      $ NOR pull-down, minimum
XPG1 gate_mid disable vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1       $ series pair, twice the inverter PMOS
XPG2 evaluate_early clk gate_mid vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   $ series pair, twice the inverter PMOS
XNB1 evaluate_b evaluate_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    $ buffer first stage
XPB1 evaluate_b evaluate_early vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XNB2 evaluate evaluate_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1          $ drives the tail and four precharge gates
XPB2 evaluate evaluate_b vdd_lv vdd_lv sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1    $ sub-ns edges on about 20 fF

* Input pair and tail
* Each input is two 9 um fingers, placed in a common-centroid row XM1A XM2A
* XM2B XM1B, and each finger draws its own mismatch.
XM1A left_drain inp tail vss sg13_lv_nmos w=9u l=0.4u ng=1 m=1    $ 18 um a side for gm/Id near 23, offset sigma 2.9 mV in 30 samples of the comparator alone at tt
XM1B left_drain inp tail vss sg13_lv_nmos w=9u l=0.4u ng=1 m=1
XM2A right_drain inn tail vss sg13_lv_nmos w=9u l=0.4u ng=1 m=1   $ matched to XM1A
XM2B right_drain inn tail vss sg13_lv_nmos w=9u l=0.4u ng=1 m=1
XMT tail evaluate vss vss sg13_lv_nmos w=0.7u l=1.5u ng=1 m=1      $ long tail sets about 18 uA a side, a 5 ns integration

* Integration capacitors
* About 170 fF on each drain gives a window of about 5 ns at the typical corner
* with 18 uA a side. The noise estimate falls as this capacitance grows, and
* this size keeps it under 100 uV rms at the four sign-off corners.
XCL left_drain vss cap_cmim w=10.6u l=10.6u                       $ 170 fF, matched to XCR
XCR right_drain vss cap_cmim w=10.6u l=10.6u                      $ 170 fF

* Cross-coupled latch
XM3 left right left_drain vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ NMOS regeneration, gm about 0.5 mS
XM4 right left right_drain vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ matched to XM3
XM5 left right vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1 m=1   $ PMOS regeneration and restore
XM6 right left vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1 m=1   $ matched to XM5

* Precharge
XP1 left evaluate vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1        $ restores in under 5 ns
XP2 right evaluate vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XP3 left_drain evaluate vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1 m=1    $ restores 170 fF in about 4 ns
XP4 right_drain evaluate vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* Output inverters
* Inverters isolate the latch nodes from the SR latch, whose input load would
* otherwise depend on the last decision and give the comparator hysteresis.
XNIL set left vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1           $ minimum, equal load on left and right
XPIL set left vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNIR reset right vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1        $ matched to the set inverter
XPIR reset right vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* SR latch
* Both inputs sit low in precharge, so the NOR latch holds the last decision.
XNS1 outn set vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1             $ NOR pull-downs, twice minimum
XNS2 outn outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPS1 set_mid set vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1    $ series PMOS, twice the pull-downs
XPS2 outn outp set_mid vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XNR1 outp reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1           $ matched to the set NOR
XNR2 outp outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPR1 reset_mid reset vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XPR2 outp outn reset_mid vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

.ends filcount_comparator

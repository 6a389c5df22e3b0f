* ==============================================================================
* filcount_rowload.spice  Column load of the unselected rows
* ==============================================================================
* The parameter rows gives the number of rows that the load stands for.

.subckt filcount_rowload col vss
.param rows=239

* row-select junctions
* Drain junction set to zero because an off pixel's drain is not on the column.
XM8 col vss col vss sg13_hv_nmos w=1u l=0.6u ng=1 m={rows} $ pixel M8, one per row
+ as=0.34p ps=2.68u ad=1e-40 pd=1e-40

* column wire, 2.0 fF a row from the extracted tile
XCW col vss cparasitic c={rows*2.0f}

.ends filcount_rowload

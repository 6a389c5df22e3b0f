* ==============================================================================
* filcount_rowload.spice  Loads of unselected rows and the neighbouring column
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

* Neighbouring column's load
* Column b of the tile needs only a sink that keeps its pixels biased, so
* the benches give it the two hv devices of the column source as a bench
* element, not the drawn block.
.subckt filcount_neighbour_sink col vbn vbc vss
XMC col vbc mid vss sg13_hv_nmos w=4u l=1u ng=1 m=1 $ cascode, as in the column source
XMS mid vbn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1 $ sink, as in the column source
.ends filcount_neighbour_sink

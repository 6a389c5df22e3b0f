colsource bench
* ==============================================================================
* colsource.sp  Compliance of the column sink on its sampler load
* ==============================================================================
* The sink takes its bias from the bench's bias lines and its column carries
* both sampler sides with their clamps on. The column is swept down from
* 1.5 V through 1 kOhm. The compliance is the column level at which the sink
* current falls to 97 % of its value at 1.5 V.

.options method=gear reltol=1e-4 num_threads=1
.include $ROOT/benches/filcount_rail.spice

.include $ROOT/benches/filcount_bias.spice
.include $ROOT/spice/filcount_cds.spice

* ------------------------------------------------------------------------------
* Supplies and bias lines
* ------------------------------------------------------------------------------

VDD vdd 0 {vdd}
VVS vs_source 0 0.2
RVS vs_source vs 1k
XBIAS vbn vbc vg vq vs vdd 0 filcount_bias

* ------------------------------------------------------------------------------
* Column, its sink and its sampler
* ------------------------------------------------------------------------------

VCOL col_source 0 1.5
RCOL col_source col 1k
XSINK col vbn vbc 0 filcount_colsource

* Both sampler sides on the column, clamped to VCM
VCM vcm_source 0 0.55
RCM vcm_source vcm 1k
VPHS phs_source 0 {vrow}
RPHS phs_source phs 1k
VPHR phr_source 0 {vrow}
RPHR phr_source phr 1k
XCDSP col hold_p phs vcm 0 filcount_cds
XCDSN col hold_n phr vcm 0 filcount_cds

.control
save v(col) i(vcol)

* Sweep of the column level
* The sweep ends at 1.5 V, where the sink carries its nominal current.
dc vcol 0 1.5 2m
let sink = -i(vcol)
let sink_nominal = sink[length(sink) - 1]
let ratio = sink/sink_nominal
meas dc compliance_v find v(col) when ratio=0.97 cross=1

* The source at 0.646 V puts the column at 0.64 V.
meas dc current_ratio_at_640mv find ratio at=0.646
let sink_ua = sink_nominal*1e6
echo "sink_ua = $&sink_ua"

.endc
.end

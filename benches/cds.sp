cds bench
* ==============================================================================
* cds.sp  Settling of one sampler side through its clamp
* ==============================================================================
* One sampler side carries its CDAC on the hold node, as in the column. The
* clamp is on from the start, as it is from the selection of a row. At
* 100 ns the column rises by 1 V, its step from the collapsed level between
* rows to a signal level, and the hold node must return to VCM through the
* clamp. The settling time runs from the step to the last time the hold
* node is more than 0.1 LSB (32.5 uV) from VCM. The clamp opens at 400 ns,
* the signal sample, and the hold node's step at the opening is the clamp's
* pedestal.

.options method=gear reltol=1e-4 num_threads=1
.include $ROOT/benches/filcount_rail.spice

.include $ROOT/spice/filcount_cdac.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tstep=100n
.param topen=400n
.csparam step_time={tstep}
.csparam open_time={topen}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VDDL vdd_lv 0 {vdd_lv}
VCM vcm_source 0 0.55
RCM vcm_source vcm 1k
VRP vrefp 0 0.25
VRN vrefn 0 0

* ------------------------------------------------------------------------------
* Column and clamp phase
* ------------------------------------------------------------------------------

VCOL col_source 0 PWL(0 0.2 {tstep} 0.2 {tstep+1n} 1.2)
RCOL col_source col 1k
VCLAMP clamp_source 0 PWL(0 {vrow} {topen} {vrow} {topen+1n} 0)
RCLAMP clamp_source clamp 1k

* ------------------------------------------------------------------------------
* Sampler side and its CDAC
* ------------------------------------------------------------------------------

XCDS col hold clamp vcm 0 filcount_cds

* Every plate of the CDAC stays on VREFN.
VWORD word_source 0 0
RWORD word_source word 1k
XCDAC hold clamp word word word word word word word word word word word word word word
+ vcm vrefp vrefn vdd_lv 0 filcount_cdac

.control
save v(hold) v(vcm) v(col)

tran 0.1n 500n
let error = abs(v(hold) - v(vcm))
meas tran settle_s trig at=$&step_time targ error val=32.5u fall=last
meas tran kick_v max error from=$&step_time to=$&open_time

* Pedestal from 1 ns before the opening to 50 ns after it
let before_open = open_time - 1n
let after_open = open_time + 50n
meas tran closed_v find v(hold) at=$&before_open
meas tran opened_v find v(hold) at=$&after_open

let settle_ns = settle_s*1e9
let pedestal_mv = (opened_v - closed_v)*1e3
echo "settle_ns = $&settle_ns"
echo "pedestal_mv = $&pedestal_mv"

.endc
.end

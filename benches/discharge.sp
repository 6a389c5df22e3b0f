* ==============================================================================
* discharge.sp  Current of M6 against its VG replica
* ==============================================================================

.param vsnom=0.2
.options num_threads=1

.include $ROOT/benches/filcount_bias.spice

* supply and bias
VDD vdd 0 {vdd}
VVS vs_source 0 {vsnom}
RVS vs_source vs 1k
XBIAS vbn vbc vg vq vs vdd 0 filcount_bias

* copy of M6
* The copy's drain follows VG through an ideal buffer, so it sees the
* replica's drain-source voltage and only mismatch parts the two currents.
EDRAIN drain_source 0 vg 0 1
VSENSE drain_source drain 0
XM6 drain vg vs 0 sg13_hv_nmos w=0.36u l=2.2u ng=1 m=1 $ pixel M6

.control
op
let unit_current = @i.xbias.ig[dc]/10
let m6_current_na = i(vsense)*1e9
let log_current_ratio = ln(i(vsense)/unit_current)
echo "m6_current_na = $&m6_current_na"
echo "log_current_ratio = $&log_current_ratio"
.endc
.end

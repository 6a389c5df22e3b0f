* ==============================================================================
* sar_cosim.sp  Three conversions through the cosimulated SAR control
* ==============================================================================
* Behavioural sources stand in for the CDACs and the comparator. Each 2 us
* row converts one input, with the clock running only from 850 to 1730 ns.
* The input sits 0.75 LSB above code k, so the ideal code is k.

.param vdd_lv=1.2
.param lsb=1m
.param code_a=512 code_b=1000 code_c=37
.csparam code_a={code_a} code_b={code_b} code_c={code_c} half_supply={vdd_lv/2}

.include $ROOT/benches/filcount_sar_logic.spice

* Supplies
Vsupply vdd_lv 0 {vdd_lv}
Vground vss 0 0

* Gated clock
* The gate opens and closes while the free clock is low, so no runt edge
* appears. Rising edges fall at 870 ns plus multiples of 62.5 ns in each row.
Vfree free 0 PULSE(0 {vdd_lv} 57.5n 100p 100p 31.15n 62.5n)
Vgate gate 0 PWL(0 0 850n 0 850.1n 1 1730n 1 1730.1n 0 2u 0) r=0
Bclock clk 0 V = v(free) * v(gate)

* Start and reset
Vstart start 0 PWL(0 0 850n 0 850.1n {vdd_lv} 900n {vdd_lv} 900.1n 0 2u 0) r=0
Vreset reset_n 0 PWL(0 {vdd_lv} 50n {vdd_lv} 50.1n 0 150n 0 150.1n {vdd_lv})

* Input per row
Vinput diff 0 PWL(0 {(code_a-511.25)*lsb} 2u {(code_a-511.25)*lsb}
+ 2.0001u {(code_b-511.25)*lsb} 4u {(code_b-511.25)*lsb}
+ 4.0001u {(code_c-511.25)*lsb})

* Control under test
xlogic clk start reset_n comparator
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13
+ enable done c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vdd_lv vss filcount_sar_logic

* Behavioural DACs
Bword_p word_p 0 V = ((v(dp13)+v(dp12)+v(dp11)+v(dp10)+v(dp9)+v(dp8)+v(dp7))*128
+ + v(dp6)*64 + v(dp5)*32 + v(dp4)*16 + v(dp3)*8 + v(dp2)*4 + v(dp1)*2 + v(dp0)) / vdd_lv
Bword_n word_n 0 V = ((v(dn13)+v(dn12)+v(dn11)+v(dn10)+v(dn9)+v(dn8)+v(dn7))*128
+ + v(dn6)*64 + v(dn5)*32 + v(dn4)*16 + v(dn3)*8 + v(dn2)*4 + v(dn1)*2 + v(dn0)) / vdd_lv
Bplus inp 0 V = 0.6 + v(diff)/2 + v(word_p)*lsb/2
Bminus inn 0 V = 0.6 - v(diff)/2 + v(word_n)*lsb/2

* Ideal comparator
Bcompare comparator 0 V = (v(enable) > vdd_lv/2 && v(inp) > v(inn)) ? vdd_lv : 0

* Code readout
Bcode code 0 V = (v(c9)*512 + v(c8)*256 + v(c7)*128 + v(c6)*64 + v(c5)*32
+ + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0)) / vdd_lv

.tran 0.1n 6u

.control
run
meas tran code_row_a find v(code) at=1.7u
meas tran code_row_b find v(code) at=3.7u
meas tran code_row_c find v(code) at=5.7u
meas tran enable_idle max v(enable) from=1.65u to=2.8u
let errors = (abs(code_row_a - code_a) gt 0.1) + (abs(code_row_b - code_b) gt 0.1) + (abs(code_row_c - code_c) gt 0.1) + (enable_idle gt half_supply)
echo "code_a = $&code_row_a expected $&code_a"
echo "code_b = $&code_row_b expected $&code_b"
echo "code_c = $&code_row_c expected $&code_c"
echo "cosim_errors = $&errors"
.endc
.end

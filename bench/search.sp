* search: whole circuit from a supply ramp, test-mode search, readout, normal mode

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

* SUPPLY AND TESTER
* rst_n is released by the tester at the end of the 100 us ramp. The tester
* forces the target on atest through its channel and clocks tclk at 2 kHz.
vdd vdd_src 0 pwl(0 0 100u {vdd})
rdd vdd_src vdd 10
vforce force 0 0.7
xchannel force atest tester_channel
vtclk tclk_src 0 pulse(0 {vdd} 0.25m 1u 1u 249u 500u)
rtclk tclk_src tclk 1k
ctclk tclk 0 50f
vtest_sel test_sel_level 0 0
xtest_sel test_sel_level test_sel digital_pin

* ANALOG
xtop vdd 0 vref atest test_en test_sel code0 code1 code2 code3 code4 code5 cmp wander_volt_analog
cload vref 0 10p

* LOGIC AND TESTER PROGRAM
* One Icarus design holds the trim logic and the tester's program, since
* ngspice runs a single one. The logic's code and the tester's test_en reach
* the analog blocks through a standard cell's output resistance.
ain [tclk cmp] [d_tclk d_cmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [d_tclk d_cmp] [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_sdo d_done d_rst_n d_test_en d_shift_en d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search_top.vvp" "+release_ns=100000"] delay=100n
aout [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_test_en] [lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 ltest_en] logic_out
aobs [d_sdo d_done d_shift_en d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [sdo done shift_en trim5 trim4 trim3 trim2 trim1 trim0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
xpin0 lcode0 code0 digital_pin
xpin1 lcode1 code1 digital_pin
xpin2 lcode2 code2 digital_pin
xpin3 lcode3 code3 digital_pin
xpin4 lcode4 code4 digital_pin
xpin5 lcode5 code5 digital_pin
xpin6 ltest_en test_en digital_pin

.control
set num_threads=1
tran 1u 13m 0 2u

* search done and code read back through sdo
meas tran done_ms when v(done)=0.9 rise=1
meas tran test_off_ms when v(test_en)=0.9 fall=1
let sar_code = 0
let read_code = 0
foreach bit 0 1 2 3 4 5
  meas tran code_bit find v(code$bit) at=8m
  meas tran trim_bit find v(trim$bit) at=13m
  let sar_code = sar_code + (code_bit gt 0.9) * 2^$bit
  let read_code = read_code + (trim_bit gt 0.9) * 2^$bit
end
meas tran vref_late find v(vref) at=12.5m
meas tran vref_end find v(vref) at=13m
meas tran bypass_gate_v find v(xtop.xcore.bypass) at=13m
if bypass_gate_v gt 0.35
  echo "search: the filter bypass conducts in normal mode"
  quit 1
end
echo "bypass_gate_v = $&bypass_gate_v"
let drift = abs(vref_end - vref_late)
if drift gt 0.35m
  echo "search: vref still moving at the end of the run"
  quit 1
end
let done_ms = done_ms * 1e3
let test_off_ms = test_off_ms * 1e3
echo "sar_code = $&sar_code"
echo "code = $&read_code"
echo "done_at_ms = $&done_ms"
echo "test_off_at_ms = $&test_off_ms"
echo "vref_trimmed_v = $&vref_end"
.endc
.end

* model fit: vcore of the core cell against code and temperature

.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/fixtures.spice

vdd vdd_src 0 {vdd}
rdd vdd_src vdda 100
vsel sel 0 13
xcode sel code0 code1 code2 code3 code4 code5 vdda code_driver
vtest test_en_level 0 0
xtest test_en_level test_en digital_pin
xcore vdda 0 code0 code1 code2 code3 code4 code5 test_en vcore vfilt core

.control
set num_threads=1
option numdgt=7
dc temp 0 70 10 vsel 0 63 1
wrdata core_sweep.txt v(vcore) v(sel)
let bypass_gate_v = vecmax(v(xcore.bypass))
echo "core_bypass_gate_v = $&bypass_gate_v"
if bypass_gate_v gt 0.35
  echo "model fit: the filter bypass conducts in normal mode"
  quit 1
end
.endc
.end

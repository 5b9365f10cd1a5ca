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
.include @ROOT@/xschem/core_nodeset.spice

.control
set num_threads=1
option numdgt=7
let vdd_level = @vdd[dc]
dc temp 0 70 10 vsel 0 63 1
wrdata core_sweep.txt v(vcore) v(sel)
* The bypass may conduct only where the supply-good detector reads the supply bad: at the slow corner's 1.6 V
* and 70 C it does so from about code 50 up, codes that ss and sf never trim to (design notes, 'The detector
* at the low supply, hot'). vcore is the fitted quantity and moves by about 0.05 mV there. A bypass that
* conducts while the supply reads good is no operating point of the circuit, and fails the bench.
let half = vdd_level / 2
let closed = v(xcore.bypass) gt 0.35
let stray = closed * (v(xcore.good) gt half)
let closed_points = mean(closed) * length(closed)
let stray_points = mean(stray) * length(stray)
echo "core_bypass_closed_points = $&closed_points"
if stray_points gt 0
  echo "model fit: the filter bypass conducts where the supply reads good"
  quit 1
end
.endc
.end

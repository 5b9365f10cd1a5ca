* tc: box temperature coefficient of vref at the trimmed code

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

.control
set num_threads=1
option numdgt=7

* code search at 27 C, then 0 to 70 C at every code
dc temp 27 27 1 vsel 0 63 1
wrdata vref_27c.txt v(vref) v(sel)
dc temp 0 70 10 vsel 0 63 1
wrdata vref_temp.txt v(vref) v(sel)
let bypass_gate_v = vecmax(v(xfix.xtop.xcore.bypass))
echo "bypass_gate_v = $&bypass_gate_v"
if bypass_gate_v gt 0.35
  echo "tc: the filter bypass conducts in normal mode"
  quit 1
end
.endc
.end

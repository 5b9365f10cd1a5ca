* line: line sensitivity of vref from 1.6 to 2.0 V at the trimmed code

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

* code search at the corner's supply, then 1.6 to 2.0 V at every code
dc vsel 0 63 1
wrdata vref_code.txt v(vref)
dc vdd 1.6 2.0 0.1 vsel 0 63 1
wrdata vref_supply.txt v(vref) v(sel)
let bypass_gate_v = vecmax(v(xfix.xtop.xcore.bypass))
echo "bypass_gate_v = $&bypass_gate_v"
if bypass_gate_v gt 0.35
  echo "line: the filter bypass conducts in normal mode"
  quit 1
end

* SUPPLY GOOD, DOWN AND BACK UP
* At code 13, from 2.0 V down to 1.0 V and up again, for both trips of the supply-good condition and for
* vref from 1.6 to 2.0 V, which must come out the same both ways
alter vsel dc = 13
dc vdd 2.0 1.0 -0.01
wrdata good_down.txt v(vref) v(xfix.xtop.vcore) v(xfix.xtop.xcore.good) v(xfix.xtop.xcore.bad)
dc vdd 1.0 2.0 0.01
wrdata good_up.txt v(vref) v(xfix.xtop.vcore) v(xfix.xtop.xcore.good) v(xfix.xtop.xcore.bad)
.endc
.end

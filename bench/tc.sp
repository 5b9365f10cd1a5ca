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

* code search at 27 C, then 0 to 70 C at the code the search picks
* A bit is kept while vref stays at or below the target, as in the search.
* The post checks that the sweep ran at the code it picks itself.
dc temp 27 27 1 vsel 0 63 1
wrdata vref_27c.txt v(vref) v(sel)
let vref_27c = v(vref)
let gate_27c = vecmax(v(xfix.xtop.xcore.bypass))
if gate_27c gt 0.35
  echo "tc: the filter bypass conducts in normal mode"
  quit 1
end
let code = 0
foreach bit 5 4 3 2 1 0
  let trial = code + 2^$bit
  let level = vref_27c[$&trial]
  if level le 0.7
    let code = trial
  end
end
alter vsel dc = $&code
dc temp 0 70 10
wrdata vref_temp.txt v(vref) v(sel)
let bypass_gate_v = vecmax(v(xfix.xtop.xcore.bypass))
echo "bypass_gate_v = $&bypass_gate_v"
if bypass_gate_v gt 0.35
  echo "tc: the filter bypass conducts in normal mode"
  quit 1
end
.endc
.end

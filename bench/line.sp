* line: line sensitivity of vref from 1.6 to 2.0 V at the trimmed code, from DC sweeps of vdd down and back
* up, and both trips of the supply-good condition, from vdd ramped down to 1.0 V and back up

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

vdd vdd_src 0 dc {vdd} pwl(0 2.0 20m 1.0 21m 1.0 41m 2.0)
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

.control
set num_threads=1
option numdgt=7

* CODE
* The code that the search picks at the corner's supply: a bit is kept while vref stays at or below the
* target (the post checks it against its own pick from the same sweep)
dc vsel 0 63 1
wrdata vref_code.txt v(vref)
let bypass_gate_v = vecmax(v(xfix.xtop.xcore.bypass))
echo "bypass_gate_v = $&bypass_gate_v"
if bypass_gate_v gt 0.35
  echo "line: the filter bypass conducts in normal mode"
  quit 1
end
let vref_by_code = v(vref)
let target = 0.700
let code = 0
let bit = 32
while bit ge 1
  let trial = code + bit
  if vref_by_code[trial] le target
    let code = trial
  end
  let bit = floor(bit / 2)
end
echo "code_deck = $&code"
alter vsel dc = $&code

* SUPPLY DOWN AND BACK UP
* DC sweeps from 2.0 V down to 1.6 V and up again in 20 mV steps: vref must come out the same both ways, and
* the sweep down gives the line sensitivity
dc vdd 2.0 1.6 -0.02
wrdata supply_down.txt v(vref)
dc vdd 1.6 2.0 0.02
wrdata supply_up.txt v(vref)

* SUPPLY-GOOD TRIPS
* Below the falling trip the bypass is closed and a DC sweep fell back on ngspice's transient operating
* point at many points, which is no DC solution. The trips come from vdd ramped from 2.0 V down to 1.0 V
* over 20 ms, held 1 ms and ramped back up: a lag can only lower the falling trip and raise the rising one.
save vdd xfix.xtop.vcore xfix.xtop.xcore.good xfix.xtop.xcore.bad
tran 10u 41m 0 20u
wrdata good_ramp.txt v(vdd) v(xfix.xtop.vcore) v(xfix.xtop.xcore.good) v(xfix.xtop.xcore.bad)
.endc
.end

* trim_dc: vref against code, comparator offset, and the code the search picks

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 {vdd}
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

.control
set num_threads=1
let vdd_level = @vdd[dc]
option numdgt=7

* vref against code, in test mode and in normal mode
dc vsel 0 63 1
wrdata vref_test_on.txt v(vref)
* Should a point fall back on ngspice's transient operating point, which is no DC solution (the bypass then
* reads closed; mismatch samples did so before the start values in spice/wander_volt.spice), the sweep runs
* again from code 63 down, and the post takes each such code from it, or fails if it reads closed there too.
alter vtest_en dc = 0
dc vsel 0 63 1
wrdata vref_test_off.txt v(vref) v(xfix.xtop.xcore.bypass)
let bypass_gate_v = vecmax(v(xfix.xtop.xcore.bypass))
echo "bypass_gate_v = $&bypass_gate_v"
if bypass_gate_v gt 0.35
  dc vsel 63 0 -1
  wrdata vref_test_off_down.txt v(vref) v(xfix.xtop.xcore.bypass)
end

* comparator offset at code 13: atest stepped past vref in 1 mV steps over 12 mV either side, then in
* 0.1 mV steps over 1.5 mV either side of the first trip (where the comparator never trips, offset.txt
* holds no trip, and the post fails)
alter vtest_en dc = $&vdd_level
op
let start = v(xfix.xtop.sig) - 0.012
let stop = v(xfix.xtop.sig) + 0.012
let half = vdd_level / 2
set half = $&half
dc vforce $&start $&stop 1m
meas dc coarse_trip when v(cmp)=$half cross=1
let fine_start = coarse_trip - 1.5m
let fine_stop = coarse_trip + 1.5m
dc vforce $&fine_start $&fine_stop 0.1m
wrdata offset.txt v(cmp) v(xfix.xtop.sig)
.endc
.end

* filter: vfilt less vcore at DC from the junction leakage alone, at 0 and 70 C, and against gmin

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

* The configuration's 1e15 ohm shunt on every node would set the offset itself, so it is raised out of the way
* here: what is left on the ladder is the junctions' leakage and gmin, whose share the second value shows.
.option rshunt=1e30

.control
set num_threads=1
option numdgt=7

* CORNER TEMPERATURE
op
let bypass_gate_v = v(xfix.xtop.xcore.bypass)
if bypass_gate_v gt 0.35
  echo "filter: the filter bypass conducts in normal mode"
  quit 1
end
set bypass_gate_v = $&bypass_gate_v
let offset_corner = v(xfix.xtop.vfilt) - v(xfix.xtop.vcore)
set offset_corner = $&offset_corner

* 70 C AND 0 C, AT TWO VALUES OF GMIN
* The offset at 1e-16 S shows how much of it is the simulator's conductance across the junctions.
option temp=70
op
let offset_hot = v(xfix.xtop.vfilt) - v(xfix.xtop.vcore)
set offset_hot = $&offset_hot
option temp=0
op
let offset_cold = v(xfix.xtop.vfilt) - v(xfix.xtop.vcore)
set offset_cold = $&offset_cold
option gmin=1e-16
op
let offset_cold_low = v(xfix.xtop.vfilt) - v(xfix.xtop.vcore)
set offset_cold_low = $&offset_cold_low
option temp=70
op
let offset_hot_low = v(xfix.xtop.vfilt) - v(xfix.xtop.vcore)
set offset_hot_low = $&offset_hot_low

* Each op makes a new plot, so the offsets come back from shell variables.
let bypass_gate_v = $bypass_gate_v
let offset_corner = $offset_corner
let offset_hot = $offset_hot
let offset_cold = $offset_cold
let offset_cold_low = $offset_cold_low
let offset_hot_low = $offset_hot_low
let hot = abs(offset_hot)
let cold = abs(offset_cold)
let filter_offset_mv = 1e3 * (hot * (hot ge cold) + cold * (hot lt cold))
let shift_hot = abs(offset_hot - offset_hot_low)
let shift_cold = abs(offset_cold - offset_cold_low)
let gmin_shift_uv = 1e6 * (shift_hot * (shift_hot ge shift_cold) + shift_cold * (shift_hot lt shift_cold))
let offset_corner_mv = 1e3 * offset_corner
let offset_hot_mv = 1e3 * offset_hot
let offset_cold_mv = 1e3 * offset_cold
echo "filter: offsets from junction leakage and gmin, no shunt on the ladder's nodes"
echo "bypass_gate_v = $&bypass_gate_v"
echo "offset_corner_mv = $&offset_corner_mv"
echo "offset_cold_mv = $&offset_cold_mv"
echo "offset_hot_mv = $&offset_hot_mv"
echo "filter_offset_mv = $&filter_offset_mv"
echo "gmin_shift_uv = $&gmin_shift_uv"
.endc
.end

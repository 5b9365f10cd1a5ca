* load: DC load sourced out of vref, and vref's response to load steps and a load ramp, whole circuit at code 13

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

* LOAD
* Steps of 200 nA and 10 uA with 1 us edges, each held and released, then a ramp to 40 uA over 10 ms.
* bench/load.py holds the same times in LOAD_EVENTS. The ramp stops at 40 uA, since at slow the buffer
* delivers at most 57 uA before vref collapses.
vload_sense vref load 0
iload load 0 dc 0 pwl(0 0 0.5m 0 0.501m 200n 2.5m 200n 2.501m 0
+ 4.5m 0 4.501m 10u 7.5m 10u 7.501m 0
+ 10.5m 0 20.5m 40u 24m 40u)

* The DC sweep loads vref with a conductance, set so that it draws v(load_set) at 0.7 V. A current sink
* let the sweep jump, past 14 uA at tt, to a solution with vref and vfilt below ground, which a transient
* with the same load held for 100 ms never approached.
vload_set load_set 0 0
bload_dc load 0 i = v(load_set) * v(load) / 0.7

.control
set num_threads=1

* OPERATING POINT
op
let bypass_gate_v = v(xfix.xtop.xcore.bypass)
echo "bypass_gate_v = $&bypass_gate_v"
if bypass_gate_v gt 0.35
  echo "load: the filter bypass conducts in normal mode"
  quit 1
end
let vref_no_load_v = v(vref)
echo "vref_no_load_v = $&vref_no_load_v"

* DC LOAD
* The sweep reaches past the ramp's 40 uA, since bench/load.py reads vref at every load of the transient from it,
* between points 1 uA apart.
dc vload_set 0 120u 1u
let load_current = i(vload_sense)
wrdata load_dc.txt load_current v(vref)
let drop = (v(vref)[0] - v(vref)) / v(vref)[0]
let source_limit = -1
meas dc source_limit find load_current when drop=0.01 cross=1
if source_limit le 0
  echo "load: vref did not drop 1% within the sweep"
  quit 1
end
let source_na = 1e9 * source_limit
echo "source_na = $&source_na"

* STEPS AND RAMP
tran 1u 24m 0 2u
wrdata load_tran.txt v(vref) i(vload_sense)
let bypass_max = 1
meas tran bypass_max max v(xfix.xtop.xcore.bypass)
if bypass_max gt 0.35
  echo "load: the filter bypass conducted during the load steps"
  quit 1
end
.endc
.end

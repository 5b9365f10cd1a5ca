* idd: supply current with test mode off, code 63

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

vdd vdd_src 0 pwl(0 0 100u {vdd})
rdd vdd_src vdd 10
vsel sel 0 63
vtest_en test_en_level 0 0
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

.control
set num_threads=1

* The start-up kick, the core's start and the bypass gate's fall were over by 6 ms at every corner
* and at every crossing of make crossings; at fs, 0 C they were not over by 3 ms.
tran 2u 10m 0 5u uic
meas tran idd_a avg i(vdd) from=8m to=10m
meas tran idd_early avg i(vdd) from=6m to=8m
let idd_off_ua = -idd_a * 1e6
meas tran bypass_gate_v find v(xfix.xtop.xcore.bypass) at=10m
if bypass_gate_v gt 0.35
  echo "idd: the filter bypass conducts in normal mode"
  quit 1
end
echo "bypass_gate_v = $&bypass_gate_v"
let drift = abs(idd_a - idd_early) / abs(idd_a)
if drift gt 0.02
  echo "idd: supply current still moving at 6 ms"
  quit 1
end
echo "idd_off_ua = $&idd_off_ua"
.endc
.end

* startup: vref within 1% after a 100 us supply ramp

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

vdd vdd_src 0 pwl(0 0 100u {vdd})
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

.control
set num_threads=1
option numdgt=7
tran 2u 12m 0 5u uic
wrdata vref_start.txt v(vref)
meas tran bypass_gate_v find v(xfix.xtop.xcore.bypass) at=12m
if bypass_gate_v gt 0.35
  echo "startup: the filter bypass conducts in normal mode"
  quit 1
end
echo "bypass_gate_v = $&bypass_gate_v"
.endc
.end

* rearm: the filter bypass after a supply dip, a code step and the end of test mode

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

* EVENTS
* Ramp at 0, dip to 0.4 V for 200 us at 5 ms, code 0 to 13 at 11 ms, test
* mode from 17 ms to 19 ms with the pins left at 13. Each window is long
* enough for the bypass to open again at the slow corner.
vdd vdd_src 0 dc {vdd} pwl(0 0 100u {vdd} 5m {vdd} 5.01m 0.4 5.21m 0.4 5.22m {vdd})
rdd vdd_src vdd 10
vsel sel 0 dc 0 pwl(0 0 11m 0 11.001m 13)
vtest_en test_en_level 0 pwl(0 0 17m 0 17.001m {vdd} 19m {vdd} 19.001m 0)
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

.control
set num_threads=1
option numdgt=7
* DC VALUES AT CODES 0 AND 13
op
let vref_dc = v(vref)
echo "vref_dc_code0_v = $&vref_dc"
alter vsel dc = 13
op
let vref_dc = v(vref)
echo "vref_dc_code13_v = $&vref_dc"
alter vsel dc = 0

save vref xfix.xtop.xcore.bypass
tran 1u 25m 0 1u uic
wrdata rearm.txt v(vref) v(xfix.xtop.xcore.bypass)
.endc
.end

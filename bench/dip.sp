* dip: vref after a supply dip to {low} V with edges of {edge} s held {hold} s, judged against its DC value

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice
.include $ROOT/bench/event.spice

* The dip starts at 5 ms, once the start-up has settled at every corner.
vdd vdd_src 0 dc {vdd} pwl(0 0 100u {vdd} 5m {vdd} {5m + edge} {low} {5m + edge + hold} {low} {5m + 2 * edge + hold} {vdd})
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

.control
set num_threads=1
option numdgt=7

* DC VALUE AND SWITCH THRESHOLD
op
let bypass_dc = v(xfix.xtop.xcore.bypass)
if bypass_dc gt 0.35
  echo "dip: the filter bypass conducts at the operating point"
  quit 1
end
let vref_dc = v(vref)
let switch_vth = v(switch_gate) - v(switch_source)
let dip_start = @vdd[pwl][4]
let final = @vdd[pwl][10]
* The run's length past the supply's final value is the events' own (bench/event.spice).
let stop = final + @vevent_tail[dc]
set vref_dc = $&vref_dc
set switch_vth = $&switch_vth
set dip_start = $&dip_start
set final = $&final
set stop = $&stop

* EVENT
* A 1 us step resolves the 1 us edges and the kick that follows them. At 5 us the bypass opened 0.1 ms
* early after a 2 us dip at fast.
save vdd vref xfix.xtop.vcore xfix.xtop.vfilt xfix.xtop.xcore.bypass
tran 1u $stop 0 1u uic
wrdata dip.txt v(vdd) v(vref) v(xfix.xtop.vcore) v(xfix.xtop.vfilt) v(xfix.xtop.xcore.bypass)
echo "vref_dc_v = $vref_dc"
echo "switch_vth_v = $switch_vth"
echo "supply_final_s = $final"
echo "event_start_s = $dip_start"
.endc
.end

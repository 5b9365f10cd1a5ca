* ramp: vref after a supply ramp of {ramp} seconds, straight or stalled, judged against its DC value

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice
.include $ROOT/bench/event.spice

vdd vdd_src 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture
vstall stall_flag 0 {stall}

.control
set num_threads=1
option numdgt=7

* DC VALUE AND SWITCH THRESHOLD
op
let bypass_dc = v(xfix.xtop.xcore.bypass)
if bypass_dc gt 0.35
  echo "ramp: the filter bypass conducts at the operating point"
  quit 1
end
let vref_dc = v(vref)
let switch_vth = v(switch_gate) - v(switch_source)
let stall_level = v(xfix.xtop.vcore) + switch_vth - 0.05
let ramp_s = @vdd[pwl][2]
let supply = @vdd[pwl][3]
let stall = @vstall[dc]
set vref_dc = $&vref_dc
set switch_vth = $&switch_vth
set stall_level = $&stall_level
set ramp_s = $&ramp_s
set supply = $&supply
set stall = $&stall

* STALL
* Stall 1 stops 50 mV below the level at which a switch on vcore reaches its threshold, stall 2 stops 20 mV
* above the supply-good trip, read from a 20 ms ramp, where a DC sweep through the trip converges too slowly.
* Each holds 5 ms and then ramps on.
if $stall eq 2
  alter @vdd[pwl] = [ 0 0 20e-3 $supply ]
  save xfix.xtop.xcore.good xfix.xtop.xcore.bad vdd
  tran 10u 20e-3 0 20u uic
  meas tran good_time when v(xfix.xtop.xcore.good)=v(xfix.xtop.xcore.bad) rise=last
  meas tran good_rise_v find v(vdd) at=good_time
  let stall_level = good_rise_v + 0.02
  set stall_level = $&stall_level
end
let final = $ramp_s
if $stall gt 0
  let hold_end = $ramp_s + 5e-3
  let final = hold_end + $ramp_s
  alter @vdd[pwl] = [ 0 0 $ramp_s $stall_level $&hold_end $stall_level $&final $supply ]
end
* The run's length past the supply's final value is the events' own (bench/event.spice).
let stop = final + @vevent_tail[dc]
set stop = $&stop
set final = $&final

* EVENT
* A 1 us step resolves the 1 us edges and the kick that follows them. At 5 us the bypass opened 0.1 ms
* early after a 2 us dip at fast. A ramp of 10 ms or longer moves vdd by at most 0.45 mV in 2.5 us, and takes
* a 2.5 us step: the bypass gate falls in about 50 us and kicks vcore by a few mV as it does, and with 10 us
* steps vfilt less vcore read 1.47 mV at sf, 27 C against 0.25 mV with 1 us and 0.625 us.
let tmax = 1e-6
if $ramp_s ge 10e-3
  let tmax = 2.5e-6
end
set tmax = $&tmax
save vdd vref xfix.xtop.vcore xfix.xtop.vfilt xfix.xtop.xcore.bypass
tran $tmax $stop 0 $tmax uic
wrdata ramp.txt v(vdd) v(vref) v(xfix.xtop.vcore) v(xfix.xtop.vfilt) v(xfix.xtop.xcore.bypass)
echo "vref_dc_v = $vref_dc"
echo "switch_vth_v = $switch_vth"
echo "supply_final_s = $final"
echo "event_start_s = 0"
if $stall gt 0
  echo "stall_v = $stall_level"
end
.endc
.end

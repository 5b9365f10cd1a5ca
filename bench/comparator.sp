* comparator with test mux

.param sup={vdd}
.param vtarget=0.7
.param ton_end=1
.param a0=0.71 a1=0.71 a2=0.69 a3=0.69 a4=0.71 a5=0.71 a6=0.71 a7=0.71
.param t1=0.3m t2=4.3m t3=4.6m t4=8.6m t5=8.7m t6=8.8m t7=8.9m

* SUPPLIES
vdut vdd_dut 0 {sup}
vbias vdd_bias 0 {sup}

* BIAS LINE
* A diode-connected unit and a pull-up stand in for the bias cell, which holds pbias
* at vdd while test_en is low.
xdiode pbias pbias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xpullup pbias test_en vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
ibias pbias 0 pwl(0 20n {ton_end} 20n {ton_end+1u} 0)

* CONTROLS
vtest_en test_en_src 0 pwl(0 {sup} {ton_end} {sup} {ton_end+0.1u} 0)
rtest_en test_en_src test_en 1k
vtest_sel test_sel_src 0 0
rtest_sel test_sel_src test_sel 1k

* ANALOG SOURCES
vvref vref_src 0 {vtarget}
rvref vref_src vref 5k
cvref vref 0 10p
vvfilt vfilt_src 0 {vtarget}
rvfilt vfilt_src vfilt 1G
cvfilt vfilt 0 20p
vatest atest_src 0 pwl(0 {a0} {t1} {a1} {t2} {a2} {t3} {a3} {t4} {a4} {t5} {a5} {t6} {a6} {t7} {a7})
ratest atest_src atest 50
catest atest 0 100p

* DEVICE UNDER TEST
xmux vdd_dut 0 test_en test_sel vref vfilt atest sig ref test_mux
xcmp vdd_dut 0 sig ref test_en pbias out comparator
cout out 0 5f

.control
set num_threads=1
save v(out) v(sig) v(ref) v(atest) i(vdut) v(pbias) v(vdd_dut) v(vref_src)

* OFFSET
* atest falls 20 mV and rises again at 5 mV/ms. The mean of the two trip points
* cancels the decision delay, which shifts them in opposite directions.
tran 1u 8.9m
let supply = v(vdd_dut)[0]
let target = v(vref_src)[0]
let half = supply / 2
set supply_v = $&supply
set half_v = $&half
let difference = v(sig) - v(ref)
let dn_trip = -1
let up_trip = -1
meas tran dn_trip find difference when v(out)=$half_v rise=1
meas tran up_trip find difference when v(out)=$half_v fall=1
if (dn_trip = -1) or (up_trip = -1)
  echo "comparator bench: no trip in the offset sweep"
  quit 1
end
let offset = (dn_trip + up_trip) / 2
let offset_mv = offset * 1000
echo "offset_mv = $&offset_mv"

* DECISION TIME
* Steps from 50 mV on the other side to 1 mV past the measured trip point, both ways.
let trip = target - offset
let high = trip + 0.05
let rise_to = trip - 0.001
let low = trip - 0.05
let fall_to = trip + 0.001
alterparam a0 = $&high
alterparam a1 = $&high
alterparam a2 = $&rise_to
alterparam a3 = $&rise_to
alterparam a4 = $&low
alterparam a5 = $&low
alterparam a6 = $&fall_to
alterparam a7 = $&fall_to
alterparam t1 = 0.3m
alterparam t2 = 0.301m
alterparam t3 = 0.6m
alterparam t4 = 0.601m
alterparam t5 = 0.9m
alterparam t6 = 0.901m
alterparam t7 = 1.2m
reset
tran 0.2u 1.2m
let rise_at = -1
let fall_at = -1
let pre_rise = -1
let pre_fall = -1
meas tran rise_at when v(out)=$half_v rise=1 from=0.3m
meas tran fall_at when v(out)=$half_v fall=1 from=0.9m
meas tran pre_rise find v(out) at=0.3m
meas tran pre_fall find v(out) at=0.9m
if (rise_at = -1) or (fall_at = -1) or (pre_rise = -1) or (pre_fall = -1)
  echo "comparator bench: no decision within the step window"
  quit 1
end
let rise_delay = rise_at - 0.3005m
let fall_delay = fall_at - 0.9005m
if (pre_rise > $half_v) or (pre_fall < $half_v)
  echo "comparator bench: output not settled before a step"
  quit 1
end
let delay = rise_delay
if fall_delay > delay
  let delay = fall_delay
end
let delay_us = delay * 1e6
echo "delay_us = $&delay_us"

* TEST MODE OFF
* test_en falls at 0.5 ms, then atest sits at 0, 0.7 V and vdd for 1 ms each.
alterparam ton_end = 0.5m
alterparam a0 = 0.7
alterparam a1 = 0.7
alterparam a2 = 0.7
alterparam a3 = 0
alterparam a4 = 0
alterparam a5 = 0.7
alterparam a6 = 0.7
alterparam a7 = $supply_v
alterparam t1 = 0.5m
alterparam t2 = 1m
alterparam t3 = 1.001m
alterparam t4 = 2m
alterparam t5 = 2.001m
alterparam t6 = 3m
alterparam t7 = 3.001m
reset
tran 1u 4m
let idd_zero = 1
let idd_mid = 1
let idd_top = 1
let out_max = -1
let out_min = -1
meas tran idd_zero avg i(vdut) from=1.5m to=2m
meas tran idd_mid avg i(vdut) from=2.5m to=3m
meas tran idd_top avg i(vdut) from=3.5m to=4m
meas tran out_max max v(out) from=0.6m to=4m
meas tran out_min min v(out) from=0.6m to=4m
if (idd_zero = 1) or (idd_mid = 1) or (idd_top = 1) or (out_min = -1) or (out_max = -1)
  echo "comparator bench: a test-off measure failed"
  quit 1
end
let idd_off = -idd_zero
if -idd_mid > idd_off
  let idd_off = -idd_mid
end
if -idd_top > idd_off
  let idd_off = -idd_top
end
let idd_off_na = idd_off * 1e9
let out_off = out_max
if out_max - out_min > 0.1
  echo "comparator bench: out moves with test mode off"
  quit 1
end
echo "idd_off_na = $&idd_off_na"
echo "out_off_v = $&out_off"
.endc

.end

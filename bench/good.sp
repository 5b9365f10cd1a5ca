* good: rising trip of the supply-good condition at code 13, from vdd ramped from 1.0 V up to the corner's
* supply in 20 ms, for the mismatch samples (bench line finds both trips at the trimmed code). The supply
* rises to 1.0 V in the first 1 ms.

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

vdd vdd_src 0 dc {vdd} pwl(0 0 1m 1.0 21m {vdd})
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

.control
set num_threads=1
option numdgt=7

* The run starts from 0 V (uic): an operating point at 1.0 V, where the supply is not good, converged only
* by ngspice's transient fallback in some samples. A lag of the detector can only raise the reading.
save vdd xfix.xtop.xcore.good xfix.xtop.xcore.bad
tran 10u 21e-3 0 20u uic
let good_end = v(xfix.xtop.xcore.good)[length(vdd) - 1] - v(xfix.xtop.xcore.bad)[length(vdd) - 1]
if good_end le 0
  echo "good: the supply is still not good at the end of the ramp"
  quit 1
end
meas tran good_time when v(xfix.xtop.xcore.good)=v(xfix.xtop.xcore.bad) rise=last
meas tran good_rise_v find v(vdd) at=good_time
.endc
.end

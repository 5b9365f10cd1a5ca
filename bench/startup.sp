* startup: vref within 1% of its DC value after a 100 us supply ramp at code 13; at codes 0 and 63 the ladder settled

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

vdd vdd_src 0 dc {vdd} pwl(0 0 100u {vdd})
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

.control
set num_threads=1
option numdgt=7

* DC VALUE AT CODE 13
op
let vref_dc = v(vref)
set vref_dc = $&vref_dc

* Codes 0 and 63 first, for the ladder: at the smallest and the largest core current the bypass must open
* only once vcore has settled, so vfilt ends within 0.5 mV of vcore. Code 13, the nominal trim, last: its
* vref is the row's.
foreach code 0 63
  alter vsel dc = $code
  tran 1u 12m 0 1u uic
  meas tran gate_v find v(xfix.xtop.xcore.bypass) at=12m
  meas tran ladder_v find v(xfix.xtop.vfilt) at=12m
  meas tran core_v find v(xfix.xtop.vcore) at=12m
  let ladder_error_mv = (ladder_v - core_v) * 1e3
  echo "bypass_gate_v_code$code = $&gate_v"
  echo "ladder_error_mv_code$code = $&ladder_error_mv"
  if gate_v gt 0.35
    echo "startup: the filter bypass conducts in normal mode at code $code"
    quit 1
  end
  if abs(ladder_error_mv) gt 0.5
    echo "startup: vfilt ends more than 0.5 mV off vcore at code $code"
    quit 1
  end
end
alter vsel dc = 13
tran 1u 12m 0 1u uic
wrdata vref_start.txt v(vref)
meas tran bypass_gate_v find v(xfix.xtop.xcore.bypass) at=12m
if bypass_gate_v gt 0.35
  echo "startup: the filter bypass conducts in normal mode"
  quit 1
end
echo "bypass_gate_v = $&bypass_gate_v"
echo "vref_dc_v = $vref_dc"
.endc
.end

* psr: supply rejection from vdd to vfilt at 100 kHz, and vref's worst from 10 Hz to 1 MHz

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

vdd vdd_src 0 {vdd} ac 1
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

.control
set num_threads=1
let vdd_level = @vdd[dc]

* normal mode, with the filter bypass open at the operating point
op
let bypass_gate_v = v(xfix.xtop.xcore.bypass)
echo "bypass_gate_v = $&bypass_gate_v"
if bypass_gate_v gt 0.35
  echo "psr: the filter bypass conducts in normal mode"
  quit 1
end
ac dec 50 10 1meg
wrdata psr_freq.txt vdb(xfix.xtop.vfilt) vdb(xfix.xtop.vcore) vdb(vref)
let gain_filt = 1
let gain_core = 1
meas ac gain_filt find vdb(xfix.xtop.vfilt) at=100k
meas ac gain_core find vdb(xfix.xtop.vcore) at=100k
if gain_filt gt 0 or gain_core gt 0
  echo "psr: supply gain above 0 dB, or a measure failed"
  quit 1
end
let psr_100k_db = -gain_filt
let psr_core_100k_db = -gain_core
echo "psr_100k_db = $&psr_100k_db"
echo "psr_core_100k_db = $&psr_core_100k_db"
let filter_100k_db = psr_100k_db - psr_core_100k_db
echo "filter_100k_db = $&filter_100k_db"

* VREF, 10 HZ TO 1 MHZ
* The worst point is searched on the sweep's own points, 50 a decade.
let gain_vref = vdb(vref)
let sweep_hz = real(frequency)
let worst_index = 0
let index = 1
while index lt length(gain_vref)
  if gain_vref[index] gt gain_vref[worst_index]
    let worst_index = index
  end
  let index = index + 1
end
let vref_worst_db = -gain_vref[worst_index]
let vref_worst_hz = sweep_hz[worst_index]
let gain_vref_100k = 1
meas ac gain_vref_100k find vdb(vref) at=100k
if gain_vref[worst_index] gt 0 or gain_vref_100k gt 0
  echo "psr: supply gain at vref above 0 dB, or a measure failed"
  quit 1
end
let vref_100k_db = -gain_vref_100k
echo "vref_worst_db = $&vref_worst_db"
echo "vref_worst_hz = $&vref_worst_hz"
echo "vref_100k_db = $&vref_100k_db"

* filter shorted by the test-mode bypass: the share of the vcore capacitance
alter vtest_en dc = $&vdd_level
ac dec 20 1k 1meg
let gain_bypass = 1
meas ac gain_bypass find vdb(xfix.xtop.vfilt) at=100k
if gain_bypass gt 0
  echo "psr: supply gain with the bypass closed above 0 dB, or a measure failed"
  quit 1
end
let psr_bypass_100k_db = -gain_bypass
echo "psr_bypass_100k_db = $&psr_bypass_100k_db"
.endc
.end

* psr_core: supply rejection from vdd to vfilt at 100 kHz, core alone

.include $ROOT/bench/fixtures.spice

vdd vdd_src 0 {vdd} ac 1
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
xcode sel code0 code1 code2 code3 code4 code5 vdd code_driver
xtest_en test_en_level test_en digital_pin
xdut vdd 0 code0 code1 code2 code3 code4 code5 test_en vcore vfilt core

* Buffer input in place of the buffer cell, which this configuration does not hold:
* cgg of the buffer's input device XM3 (pfet_01v8_lvt, W 20, L 1), 48 fF, from an
* operating point of that device alone at tt with its source 0.45 V above its gate.
* The follower bootstraps most of it, so the real load on vfilt is smaller.
cbuffer vfilt 0 48f

.control
set num_threads=1
ac dec 20 1k 1meg
meas ac gain_filt find vdb(vfilt) at=100k
meas ac gain_core find vdb(vcore) at=100k
if gain_filt gt 0 or gain_core gt 0
  echo "psr_core: supply gain above 0 dB"
  quit 1
end
let psr_100k_db = -gain_filt
let psr_core_100k_db = -gain_core
echo "psr_100k_db = $&psr_100k_db"
echo "psr_core_100k_db = $&psr_core_100k_db"
.endc
.end

* psr_core: supply rejection from vdd to vfilt at 100 kHz, the drawn core loaded by the buffer

.include $ROOT/bench/fixtures.spice

vdd vdd_src 0 {vdd} ac 1
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
xcode sel code0 code1 code2 code3 code4 code5 vdd code_driver
xtest_en test_en_level test_en digital_pin
xdut vdd 0 code0 code1 code2 code3 code4 code5 test_en vcore vfilt core

* LOAD ON VFILT
* This configuration holds the core alone, so the buffer and its bias are included here as their schematic
* netlists. The buffer's input device couples vfilt to its tail, which follows vdd, so a capacitor to ground
* in its place would read too well.
.include $ROOT/build/spice/buffer.spice
.include $ROOT/build/spice/bias.spice
xbias vdd 0 test_en pbias_ota pbias_cmp bias
xbuffer vdd 0 vfilt vref vref pbias_ota buffer
cw_vref vref 0 40f
cw_ota pbias_ota 0 10f
cw_cmpbias pbias_cmp 0 10f
cload vref 0 10p

.control
set num_threads=1
op
let bypass_gate_v = v(xdut.bypass)
echo "bypass_gate_v = $&bypass_gate_v"
if bypass_gate_v gt 0.35
  echo "psr_core: the filter bypass conducts at the operating point"
  quit 1
end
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

buffer loop gain into 10 pF by Tian's double injection

* NORMAL MODE
vsup vdd 0 {vdd}
vtest test_en 0 0
xbias vdd 0 test_en pbias_ota pbias_cmp bias
vin source 0 0.7
rin source inp 1Meg
xbuf vdd 0 inp loop out pbias_ota buffer
cload out 0 10p
vprobe loop out dc 0 ac 1
iprobe 0 loop dc 0 ac 0

* TEST MUX AND COMPARATOR INPUT ON
xbias_mux vdd 0 test_en pbias_mux pbias_cmp_mux bias
rin_mux source inp_mux 1Meg
xbuf_mux vdd 0 inp_mux loop_mux out_mux pbias_mux buffer
cload_mux out_mux 0 10p
cswitch out_mux 0 0.2p
vprobe_mux loop_mux out_mux dc 0 ac 1
iprobe_mux 0 loop_mux dc 0 ac 0

.control
set num_threads=1

* VOLTAGE INJECTION
ac dec 50 10m 100Meg
let tv = -v(out) / v(loop)
let tv_mux = -v(out_mux) / v(loop_mux)

* CURRENT INJECTION
alter vprobe acmag=0
alter iprobe acmag=1
alter vprobe_mux acmag=0
alter iprobe_mux acmag=1
ac dec 50 10m 100Meg
let ti = i(vprobe) / (1 - i(vprobe))
let ti_mux = i(vprobe_mux) / (1 - i(vprobe_mux))

* LOOP GAIN
let gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_mux = (ac1.tv_mux * ti_mux - 1) / (ac1.tv_mux + ti_mux + 2)
let gain_db = vdb(gain)
let gain_mux_db = vdb(gain_mux)
let phase = 180 / pi * cph(gain)
let phase_mux = 180 / pi * cph(gain_mux)
let unity = -1
let unity_mux = -1
let dc_gain = -1
let phase_at = 1000
let phase_mux_at = 1000
meas ac dc_gain find gain_db at=10m
meas ac unity when gain_db=0 fall=1
meas ac unity_mux when gain_mux_db=0 fall=1
meas ac phase_at find phase at=unity
meas ac phase_mux_at find phase_mux at=unity_mux

* A DC phase away from zero means the loop was probed with the wrong sign.
let phase_dc = phase[0]
if unity > 0 and phase_at < 1000 and dc_gain > 20 and abs(phase_dc) < 10
  let pm_deg = 180 + phase_at
  let ugf_hz = unity
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
else
  echo "error: loop gain measure failed"
end
if unity_mux > 0 and phase_mux_at < 1000
  let pm_mux_on_deg = 180 + phase_mux_at
  echo "pm_mux_on_deg = $&pm_mux_on_deg"
else
  echo "error: loop gain measure with the mux load failed"
end
.endc
.end

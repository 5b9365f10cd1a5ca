* stab: buffer loop gain into 10 pF by Tian's double injection, mux off and on, with and without 200 nA of DC load

.include $ROOT/bench/fixtures.spice

* The blocks are wired as in the top level, with the probe between the
* buffer's output and its inverting input.
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 10
vsel sel 0 13
xcode sel code0 code1 code2 code3 code4 code5 vdd code_driver
vtest_en test_en_level 0 0
xtest_en test_en_level test_en digital_pin
vtest_sel test_sel_level 0 0
xtest_sel test_sel_level test_sel digital_pin
vforce force 0 0.7
xchannel force atest tester_channel

xcore vdd 0 code0 code1 code2 code3 code4 code5 test_en vcore vfilt core
xbias vdd 0 test_en pbias_ota pbias_cmp bias
xbuffer vdd 0 vfilt loop vref pbias_ota buffer
xmux vdd 0 test_en test_sel vref vfilt atest sig ref test_mux
xcmp vdd 0 sig ref test_en pbias_cmp cmp comparator
cw_vfilt vfilt 0 15f
cw_vref vref 0 40f
cw_ota pbias_ota 0 10f
cw_cmpbias pbias_cmp 0 10f
cw_sig sig 0 10f
cw_ref ref 0 10f
cw_atest atest 0 30f
cload vref 0 10p
iload vref 0 0
xrecv cmp recv vdd 0 receiver

vprobe loop vref dc 0 ac 1
iprobe 0 loop dc 0 ac 0

.control
set num_threads=1
let vdd_level = @vdd[dc]
set levels = ( 0 $&vdd_level )
set loads = ( 0 2e-7 )
foreach load $loads
  alter iload dc = $load
  foreach level $levels
    alter vtest_en dc = $level
    op
    let bypass_gate_v = v(xcore.bypass)
    if $level eq 0
      if bypass_gate_v gt 0.35
        echo "stab: the filter bypass conducts in normal mode"
        quit 1
      end
      echo "bypass_gate_v = $&bypass_gate_v"
    end
    alter vprobe acmag = 1
    alter iprobe acmag = 0

* voltage injection
    ac dec 50 10u 100Meg
    let tv = -v(vref) / v(loop)
    set voltage_plot = $curplot

* current injection
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 50 10u 100Meg
    let ti = i(vprobe) / (1 - i(vprobe))

* loop gain
    let gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
    let gain_db = vdb(gain)
    let phase = 180 / pi * cph(gain)
    let dc_gain = -1
    let unity = -1
    let phase_at = 0
    meas ac dc_gain find gain_db at=100u
    meas ac unity when gain_db=0 fall=1
    meas ac phase_at find phase at=unity

* A DC phase away from zero means the loop was probed with the wrong sign. The sweep starts at 10 uHz
* because a loaded output stage at the slow corner puts the dominant pole near 10 mHz, and at fs, 0 C with
* 200 nA of load the loop's 122 dB put the phase at 100 uHz 11.6 degrees down (1.2 at 10 uHz).
    let phase_dc = phase[0]
    if abs(phase_dc) gt 10 or dc_gain lt 20 or unity le 0 or phase_at ge 0
      echo "stab: loop gain measure failed with test_en at $level V and $load A of load"
      quit 1
    end
    let pm_deg = 180 + phase_at
    echo "stab: test_en at $level V, $load A of load"
    echo "pm_deg = $&pm_deg"
    echo "ugf_hz = $&unity"
  end
end
.endc
.end

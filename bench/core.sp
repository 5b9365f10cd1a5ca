* core: zero-TC point of vcore against load and native lengths

* LENGTH SWEEP
* Code 13 (18 native units) into one load, with the 50 units that are off at
* code 13 on the same node, since they load vcore and move its zero-TC point.
* For each pair of lengths the load width is stepped until the slope of vcore
* over 0 to 70 C changes sign, and vcore at 35 C is interpolated there. The
* load width is given as a multiple of the unit's.
* The 18 on-units and the 50 off units are each one kit device with ngspice's
* instance multiplier m. This sweep is typical only and has no mismatch, where
* m matches separate instances. The kit's own mult parameter only scales the
* mismatch and leaves the device at one unit, and one wide device has no bin.
.param wu=30 lnat=1.8 lp=0.4 ratio=2.18
vsw vdd_sw 0 {vdd}
rsw vdd_sw vdd 1k
xon vdd vsw vsw 0 sky130_fd_pr__nfet_05v0_nvt w={wu} l={lnat} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)} m=18
xoff vsw vsw vsw 0 sky130_fd_pr__nfet_05v0_nvt w={wu} l={lnat} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)} m=50
xp 0 0 vsw vsw sky130_fd_pr__pfet_01v8_hvt w={ratio*wu} l={lp} ad={ratio*wu*0.29} as={ratio*wu*0.29} pd={2*(ratio*wu+0.29)} ps={2*(ratio*wu+0.29)}

* CORE CELL AROUND CODE 13
.include $ROOT/bench/fixtures.spice
vdd vdd_src 0 {vdd}
rdd vdd_src vdda 100
vsel sel 0 13
xcode sel code0 code1 code2 code3 code4 code5 vdda code_driver
vtest test_en_level 0 0
xtest test_en_level test_en digital_pin
xcore vdda 0 code0 code1 code2 code3 code4 code5 test_en vcore vfilt core
.include $ROOT/xschem/core_nodeset.spice

* The search reads a slope of about 15 uV/C from vcore at 0 and 70 C, so Newton's method stops at 10 ppm of
* each node voltage in place of the default 0.1 %: with 1e-3 the zero-TC point read 0.70387 V at tt, with
* 1e-5 and with 1e-6 0.70422 V.
.option reltol=1e-5

.control
set num_threads=1
set wd = ( 0.5 0.6 0.7 0.85 1 1.2 1.4 1.7 2 2.4 2.8 3.4 4 4.8 )
foreach lpv 0.4 0.45 0.55 0.65 0.8
  foreach lnatv 1.5 1.8 2.5 3.5
    alterparam lp=$lpv
    alterparam lnat=$lnatv
    set slope_old = 0
    set v_old = 0
    set w_old = 0
    set found = 0
    foreach wpv $wd
      if $found = 0
        alterparam ratio=$wpv
        reset
        dc temp 0 70 35
        let slope = (v(vsw)[2] - v(vsw)[0]) / 70
        let v27 = v(vsw)[1]
        if $slope_old * slope lt 0
          let frac = $slope_old / ($slope_old - slope)
          let vz = $v_old + frac * (v27 - $v_old)
          let wz = $w_old + frac * ($wpv - $w_old)
          echo "zero-TC: lp $lpv um, lnat $lnatv um, load W $&wz units, vcore $&vz V at 35 C"
          set found = 1
        end
        set slope_old = $&slope
        set v_old = $&v27
        set w_old = $wpv
      end
    end
    if $found = 0
      echo "zero-TC: lp $lpv um, lnat $lnatv um, none for load W 0.5 to 4.8 units"
    end
  end
end

* code sweep of the core cell
set slope_old = 0
set v_old = 0
set found = 0
foreach code 9 10 11 12 13 14 15 16 17 18
  alter vsel dc = $code
  dc temp 0 70 1
  let slope = (v(vcore)[70] - v(vcore)[0]) / 70
  let v27 = v(vcore)[27]
  if $code = 13
    let vcore_v = v27
    let vcore_slope_uv_per_c = slope * 1e6
    let core_na = -vdd#branch[27] * 1e9
    set vcore_v = $&vcore_v
    set vcore_slope = $&vcore_slope_uv_per_c
    set core_na = $&core_na
  end
  if $found = 0
    if $slope_old * slope lt 0
      let frac = $slope_old / ($slope_old - slope)
      let ztc_code = $code - 1 + frac
      let ztc_v = $v_old + frac * (v27 - $v_old)
      set ztc_code = $&ztc_code
      set ztc_v = $&ztc_v
      set found = 1
    end
  end
  set slope_old = $&slope
  set v_old = $&v27
end
if $found = 0
  echo "no zero-TC point between codes 9 and 18"
  quit 1
end
echo "vcore_v = $vcore_v"
echo "vcore_slope_uv_per_c = $vcore_slope"
echo "core_na = $core_na"
echo "ztc_code = $ztc_code"
echo "ztc_v = $ztc_v"
.endc
.end

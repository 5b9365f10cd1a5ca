* divider: the specified gain-of-two feedback divider of two diode-connected pfet_01v8_hvt, each in its own well

.include $ROOT/bench/fixtures.spice

* DEVICE GEOMETRY
* Each divider device has the load's geometry, two fingers of 32.75 um by 0.4 um. Its well is the drawn
* load's (5 um across, the fingers plus 1.2 um at each end), and the well-to-substrate junction is the kit's
* n-well diode with that area and perimeter. The source and drain junctions are the device's own.
.param wd=65.5 ld=0.4 nfd=2
.param well_x=5 well_y={wd / nfd + 2.4}
.param adj={int((nfd + 1) / 2) * wd / nfd * 0.29} asj={int((nfd + 2) / 2) * wd / nfd * 0.29}
.param pdj={2 * int((nfd + 1) / 2) * (wd / nfd + 0.29)} psj={2 * int((nfd + 2) / 2) * (wd / nfd + 0.29)}

* CURRENT PER SQUARE
* Diode-connected devices of the divider's width, with the source on the well and their own junctions. The
* ammeters sit on the grounded drains, so that the simulator's shunt on a driven node does not add to them.
vsq sq 0 0.35
xsq15 drain15 0 sq sq sky130_fd_pr__pfet_01v8_hvt w={wd} l=0.15 nf={nfd} ad={adj} as={asj} pd={pdj} ps={psj}
xsq40 drain40 0 sq sq sky130_fd_pr__pfet_01v8_hvt w={wd} l=0.4 nf={nfd} ad={adj} as={asj} pd={pdj} ps={psj}
xsq100 drain100 0 sq sq sky130_fd_pr__pfet_01v8_hvt w={wd} l=1 nf={nfd} ad={adj} as={asj} pd={pdj} ps={psj}
vsq15 drain15 0 0
vsq40 drain40 0 0
vsq100 drain100 0 0

* DIVIDER
* The top is driven as the buffer's output would be, through 1 kohm with the 10 pF load on it. The tap is
* loaded by the buffer's own non-inverting input, biased by the bias cell and closed at unity gain.
vdrive drive 0 pulse(0 0.7 1m 10u 10u 1e6 2e6)
rdrive drive top 1k
cload top 0 10p
xtop tap tap top top sky130_fd_pr__pfet_01v8_hvt w={wd} l={ld} nf={nfd} ad={adj} as={asj} pd={pdj} ps={psj}
xwell_top 0 top sky130_fd_pr__model__parasitic__diode_pd2nw area={well_x * well_y} perim={2 * (well_x + well_y)}
xbottom bottom_drain 0 tap tap sky130_fd_pr__pfet_01v8_hvt w={wd} l={ld} nf={nfd} ad={adj} as={asj} pd={pdj} ps={psj}
xwell_bottom well_anode tap sky130_fd_pr__model__parasitic__diode_pd2nw area={well_x * well_y} perim={2 * (well_x + well_y)}
* Ammeters on grounded nodes, so that they add no simulator shunt at the tap
vbottom bottom_drain 0 0
vwell well_anode 0 0
cw_tap tap 0 10f

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 10
vtest_en test_en_level 0 0
xtest_en test_en_level test_en digital_pin
xbias vdd 0 test_en pbias_ota pbias_cmp bias
xbuffer vdd 0 tap follow follow pbias_ota buffer
cw_ota pbias_ota 0 10f
cfollow follow 0 10p

.control
set num_threads=1
option numdgt=7
* The tap carries femtoamps, far below the default abstol of 1 pA.
option abstol=1e-17 reltol=1e-4 vntol=1e-7
* Gear: the trapezoidal rule rings by picoamps at the tap once the steps grow to seconds.
option method=gear

foreach celsius 0 27 70
  option temp=$celsius

* CURRENT PER SQUARE AT 0.2 AND 0.35 V
  foreach mv 200 350
    let volt = $mv / 1000
    alter vsq dc = $&volt
    op
    let l015_fa = i(vsq15) * 1e15 / (65.5 / 0.15)
    let l040_fa = i(vsq40) * 1e15 / (65.5 / 0.4)
    let l100_fa = i(vsq100) * 1e15 / (65.5 / 1)
    echo "per_square_l015_fa_{$mv}mv_{$celsius}c = $&l015_fa"
    echo "per_square_l040_fa_{$mv}mv_{$celsius}c = $&l040_fa"
    echo "per_square_l100_fa_{$mv}mv_{$celsius}c = $&l100_fa"
  end

* DIVIDER AT TARGETS OF 0.4 AND 0.7 V
* The top steps from 0 V, and the run is made a hundred times longer until the tap has stopped moving
* (by less than half the 0.05% band over its second half). Its final value gives the ratio error and the
* settling time. Each is run at the configuration's gmin and shunt (1 fS a node) and again with both lower:
* at 0 C the divider's own conductance is only tens of femtosiemens, so the simulator's floor is a share
* of the error. The operating point is printed against the final value as a check, since the simulator
* resolves the tap's current only to about 1e-17 A.
  foreach target_mv 400 700
    let target = $target_mv / 1000
    set target_v = "$&target"
    set floor_names = ( config low )
    foreach floor 1 2
      if $floor eq 2
        option gmin=1e-16 rshunt=1e17
      end
      if $floor eq 1
        alter @vdrive[pulse] = [ $target_v $target_v 1m 10u 10u 1e8 2e8 ]
        op
        let tap_op = v(tap)
        let divider_fa = i(vbottom) * 1e15
        let well_fa = i(vwell) * 1e15
        set tap_op = "$&tap_op"
        echo "divider_fa_{$target_mv}mv_{$celsius}c = $&divider_fa"
        echo "well_leak_fa_{$target_mv}mv_{$celsius}c = $&well_fa"
      end
      alter @vdrive[pulse] = [ 0 $target_v 1m 10u 10u 1e8 2e8 ]
      set steady = 0
      foreach stop 10 1e3 1e5 1e7
        if $steady eq 0
          tran 10u $stop 0 {$stop}m
          let end = length(time) - 1
          let tap_final = v(tap)[end]
          let tap_middle = -1
          let half = $stop / 2
          meas tran tap_middle find v(tap) at=$&half
          if abs(tap_middle - tap_final) lt 2.5e-4 * tap_final
            set steady = 1
          end
        end
      end
      if $steady eq 0
        echo "divider: the tap still moves at 1e7 s ($floor_names[$floor], $target_mv mV, $celsius C)"
      else
        set settle_names = ( settle_s settle_1pct_s )
        set bands = ( 5e-4 1e-2 )
        foreach index 1 2
          let band = $bands[$index]
          let high = tap_final * (1 + band)
          let low = tap_final * (1 - band)
          let cross_high = -1
          let cross_low = -1
          meas tran cross_high when v(tap)=$&high cross=last
          meas tran cross_low when v(tap)=$&low cross=last
          let settle = cross_high * (cross_high ge cross_low) + cross_low * (cross_high lt cross_low) - 1e-3
          if settle lt 0
            echo "divider: the tap never crossed its band"
            quit 1
          end
          echo "$settle_names[$index]_$floor_names[$floor]_{$target_mv}mv_{$celsius}c = $&settle"
        end
        let ratio_error_mv = (tap_final - $target_v / 2) * 1e3
        echo "ratio_error_mv_$floor_names[$floor]_{$target_mv}mv_{$celsius}c = $&ratio_error_mv"
        if $floor eq 1
          let op_gap_uv = ($tap_op - tap_final) * 1e6
          echo "op_gap_uv_{$target_mv}mv_{$celsius}c = $&op_gap_uv"
        end
      end
    end
    option gmin=1e-15 rshunt=1e15
  end
end
.endc
.end

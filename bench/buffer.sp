buffer follower with its bias: supply current, offset, headroom, sourcing, line and start-up

* SUPPLY AND BIAS
* The buffer's supply runs through an ammeter, so that its standing current is read apart from the bias.
vsup vdd 0 dc {vdd} pwl 0 0 100u {vdd}
vsup_buffer vdd vdd_buffer 0
vtest test_en 0 0
xbias vdd 0 test_en pbias_ota pbias_cmp bias

* FOLLOWER
vin source 0 0.7
rin source inp 1Meg
xbuf vdd_buffer 0 inp out out pbias_ota buffer
cload out 0 10p
iload out 0 0

.control
set num_threads=1
save out inp vsup#branch vsup_buffer#branch

* START-UP AND CURRENT
* Settling counts from the start of the supply ramp, and the supply current is averaged late, once the start-up kick has mostly decayed.
tran 1u 4m 0 2u
let supply = 1
let supply_buffer = 1
let final = -1
let settle = -1
meas tran supply avg vsup#branch from=3.5m to=4m
meas tran supply_buffer avg vsup_buffer#branch from=3.5m to=4m
meas tran final avg v(out) from=3.8m to=4m
let band = 0.01 * final
let error = abs(v(out) - final)
meas tran settle when error=band cross=last
let idd_ua = -1e6 * supply
let standing_na = 1e9 * supply_buffer
let offset_mv = 1000 * (final - v(inp)[length(inp) - 1])

* Each figure is printed only when its measure succeeded, so a failed one is missing and fails.
if idd_ua > 0 and standing_na > 0
  echo "idd_ua = $&idd_ua"
  echo "standing_na = $&standing_na"
else
  echo "error: supply current measure failed"
end
if final > 0.5 * 0.7 and final < 1.5 * 0.7
  echo "offset_mv = $&offset_mv"
else
  echo "error: follower output did not come up"
end
if settle > 0
  let settle_us = 1e6 * settle
  echo "settle_us = $&settle_us"
else
  echo "error: settling measure failed"
end

* HEADROOM
* Both stages sit in weak inversion, where about 0.1 V (4 kT/q) of drain-source voltage keeps a device saturated.
save all
op
let vdd_level = v(vdd)
let tail_vsd_v = vdd_level - v(xbuf.tail)
let pair_vsd_v = v(xbuf.tail) - v(xbuf.first)
let first_v = v(xbuf.first)
let pullup_vsg_v = vdd_level - v(xbuf.gp)
let control_vds_v = v(xbuf.gp) - v(xbuf.first)
let first_margin_v = first_v - 0.1
if pair_vsd_v - 0.1 lt first_margin_v
  let first_margin_v = pair_vsd_v - 0.1
end
echo "tail_vsd_v = $&tail_vsd_v"
echo "pair_vsd_v = $&pair_vsd_v"
echo "first_v = $&first_v"
echo "first_margin_v = $&first_margin_v"
echo "control_vds_v = $&control_vds_v"
echo "pullup_vsg_v = $&pullup_vsg_v"

* SOURCING
* DC load out of vref, up to far beyond the 200 nA that the row asks for.
dc iload 0 500u 250n
let drop = (v(out)[0] - v(out)) / v(out)[0]
let source_limit = -1
meas dc source_limit when drop=0.01 cross=1
if source_limit > 0
  let source_na = 1e9 * source_limit
  echo "source_na = $&source_na"
else
  echo "error: vref did not drop 1% within 500 uA of load"
end

* LINE
dc vsup 1.6 2.0 0.01
let line_mv_per_v = 1000 * abs(v(out)[length(out) - 1] - v(out)[0]) / 0.4
echo "line_mv_per_v = $&line_mv_per_v"
.endc
.end

buffer follower with its bias: supply current, offset, line and start-up

* SUPPLY AND BIAS
vsup vdd 0 pwl 0 0 100u {vdd}
vtest test_en 0 0
xbias vdd 0 test_en pbias_ota pbias_cmp bias

* FOLLOWER
vin source 0 0.7
rin source inp 1Meg
xbuf vdd 0 inp out out pbias_ota buffer
cload out 0 10p

.control
set num_threads=1
save out inp vsup#branch

* START-UP AND CURRENT
* Settling counts from the start of the supply ramp, and the supply current is averaged late, once the start-up kick has mostly decayed.
tran 1u 4m 0 2u
let supply = 1
let final = -1
let settle = -1
meas tran supply avg vsup#branch from=3.5m to=4m
meas tran final avg v(out) from=3.8m to=4m
let band = 0.01 * final
let error = abs(v(out) - final)
meas tran settle when error=band cross=last
let idd_ua = -1e6 * supply
let offset_mv = 1000 * (final - v(inp)[length(inp) - 1])

* Each figure is printed only when its measure succeeded, so a failed one is missing and fails.
if idd_ua > 0
  echo "idd_ua = $&idd_ua"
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

* LINE
dc vsup 1.6 2.0 0.01
let line_mv_per_v = 1000 * abs(v(out)[length(out) - 1] - v(out)[0]) / 0.4
echo "line_mv_per_v = $&line_mv_per_v"
.endc
.end

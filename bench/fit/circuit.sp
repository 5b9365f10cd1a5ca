* model reference: the whole circuit against code, at 27 C in test mode and at 0, 27 and 70 C in normal mode

.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/fixtures.spice
.include @ROOT@/spice/wander_volt.spice

vdd vdd_src 0 {vdd} ac 1
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 {vdd}
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

.control
set num_threads=1
option numdgt=7
let vdd_level = @vdd[dc]

* test mode at 27 C, for the search
option temp=27
dc vsel 0 63 1
wrdata vref_test_on.txt v(vref)

* comparator offset at code 13
op
let start = v(xfix.xtop.sig) - 0.012
let stop = v(xfix.xtop.sig) + 0.012
dc vforce $&start $&stop 0.2m
wrdata offset.txt v(cmp) v(xfix.xtop.sig)

* normal mode
alter vtest_en dc = 0
option temp=0
dc vsel 0 63 1
wrdata vref_off_0.txt v(vref)
* As in the core's fit: the bypass may conduct only where the supply-good detector reads the supply bad.
* Each sweep is its own plot, so its count goes into a variable.
let stray = vecmax((v(xfix.xtop.xcore.bypass) gt 0.35) * (v(xfix.xtop.xcore.good) gt vdd_level / 2))
set stray_cold = $&stray
option temp=27
dc vsel 0 63 1
wrdata vref_off_27.txt v(vref)
let stray = vecmax((v(xfix.xtop.xcore.bypass) gt 0.35) * (v(xfix.xtop.xcore.good) gt vdd_level / 2))
set stray_room = $&stray
option temp=70
dc vsel 0 63 1
wrdata vref_off_70.txt v(vref)
let closed = v(xfix.xtop.xcore.bypass) gt 0.35
let closed_points = mean(closed) * length(closed)
echo "circuit_bypass_closed_points_hot = $&closed_points"
let stray = vecmax(closed * (v(xfix.xtop.xcore.good) gt vdd_level / 2)) + $stray_cold + $stray_room
if stray gt 0
  echo "model reference: the filter bypass conducts where the supply reads good"
  quit 1
end

* filter's corner frequency at code 13, 27 C
option temp=27
op
ac dec 20 0.01 100k
let filter_db = vdb(xfix.xtop.vfilt) - vdb(xfix.xtop.vcore)
wrdata filter_ac.txt filter_db
.endc
.end

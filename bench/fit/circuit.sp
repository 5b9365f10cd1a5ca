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
let bypass_gate_cold = vecmax(v(xfix.xtop.xcore.bypass))
option temp=27
dc vsel 0 63 1
wrdata vref_off_27.txt v(vref)
let bypass_gate_room = vecmax(v(xfix.xtop.xcore.bypass))
option temp=70
dc vsel 0 63 1
wrdata vref_off_70.txt v(vref)
let bypass_gate_hot = vecmax(v(xfix.xtop.xcore.bypass))
if bypass_gate_cold gt 0.35 or bypass_gate_room gt 0.35 or bypass_gate_hot gt 0.35
  echo "model reference: the filter bypass conducts in normal mode"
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

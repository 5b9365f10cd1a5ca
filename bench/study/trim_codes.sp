* trim_codes: vcore of the core's DC path against code and temperature, the reference for a gain trim

.include $ROOT/bench/fixtures.spice
.include $ROOT/bench/study/core_array.spice

vdd vdd 0 {vdd}
vsel sel 0 13
vknob knob 0 0
xcode sel code0 code1 code2 code3 code4 code5 vdd code_driver
xarray vdd 0 vcore code0 code1 code2 code3 code4 code5 core_array

* LOAD
* As in the cell: 61.4 um of pfet_01v8_hvt at L 0.4 um, and the 4.1 um copy into the timer's diode
xload 0 0 vcore vcore sky130_fd_pr__pfet_01v8_hvt w=61.4 l=0.4 ad=17.806 as=17.806 pd=123.38 ps=123.38
xcopy sense 0 vcore vcore sky130_fd_pr__pfet_01v8_hvt w=4.1 l=0.4 ad=1.189 as=1.189 pd=8.78 ps=8.78
xsense sense sense 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
option numdgt=7
echo "knob_area_um2 = 0"
dc temp 0 70 10 vsel 0 63 1
wrdata vcore_sweep.txt v(vcore) v(sel) v(knob) i(vdd)
dc temp 27 27 1 vsel 0 63 1
wrdata vcore_27c.txt v(vcore) v(sel) v(knob) i(vdd)
.endc
.end

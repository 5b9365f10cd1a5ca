* trim_flavour: a second trim that adds pfet_01v8 (standard threshold) segments beside the hvt load

.include $ROOT/bench/fixtures.spice
.include $ROOT/bench/study/core_array.spice

vdd vdd 0 {vdd}
vsel sel 0 13
vknob knob 0 0
xcode sel code0 code1 code2 code3 code4 code5 vdd code_driver
xarray vdd 0 vcore code0 code1 code2 code3 code4 code5 core_array
xknob knob bit0 bit1 bit2 bit3 unused4 unused5 vdd code_driver

* LOAD
xload 0 0 vcore vcore sky130_fd_pr__pfet_01v8_hvt w=61.4 l=0.4 ad=17.806 as=17.806 pd=123.38 ps=123.38
xcopy sense 0 vcore vcore sky130_fd_pr__pfet_01v8_hvt w=4.1 l=0.4 ad=1.189 as=1.189 pd=8.78 ps=8.78
xsense sense sense 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STANDARD-THRESHOLD SEGMENTS
* Binary widths of 2 to 16 um at L 0.4 um, each switched to vss at its drain, so the knob only lowers vcore
xf0 drain0 0 vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1 drain1 0 vcore vcore sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2 drain2 0 vcore vcore sky130_fd_pr__pfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf3 drain3 0 vcore vcore sky130_fd_pr__pfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xw0 drain0 bit0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw1 drain1 bit1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw2 drain2 bit2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw3 drain3 bit3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
option numdgt=7
* gate area of the segments and their switches
let knob_area_um2 = (2 + 4 + 8 + 16) * 0.4 + 4 * 2 * 0.5
echo "knob_area_um2 = $&knob_area_um2"
set appendwrite
foreach knob 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vknob dc = $knob
  dc temp 0 70 10 vsel 0 63 1
  wrdata vcore_sweep.txt v(vcore) v(sel) v(knob) i(vdd)
  dc temp 27 27 1 vsel 0 63 1
  wrdata vcore_27c.txt v(vcore) v(sel) v(knob) i(vdd)
end
.endc
.end

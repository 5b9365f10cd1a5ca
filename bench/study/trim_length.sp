* trim_length: a second trim that selects the load's length, at a fixed number of squares

.include $ROOT/bench/fixtures.spice
.include $ROOT/bench/study/core_array.spice

vdd vdd 0 {vdd}
vsel sel 0 13
vknob knob 0 3
xcode sel code0 code1 code2 code3 code4 code5 vdd code_driver
xarray vdd 0 vcore code0 code1 code2 code3 code4 code5 core_array
xselect knob vdd on0 on1 on2 on3 on4 on5 on6 on7 select_driver

* LOADS
* Eight pfet_01v8_hvt loads of 164 squares (the cell's 65.5 um by 0.4 um), one of them switched to vss at its
* drain. Knob 3 is the cell's load. The shorter loads lower the threshold by roll-off, the longer ones raise
* it, and the log W/L term stays the same.
.param squares={65.5 / 0.4}
.param l0=0.25 l1=0.3 l2=0.35 l3=0.4 l4=0.45 l5=0.55 l6=0.7 l7=1.0
xl0 drain0 0 vcore vcore sky130_fd_pr__pfet_01v8_hvt w={squares * l0} l={l0} ad={squares * l0 * 0.29} as={squares * l0 * 0.29} pd={2 * (squares * l0 + 0.29)} ps={2 * (squares * l0 + 0.29)}
xl1 drain1 0 vcore vcore sky130_fd_pr__pfet_01v8_hvt w={squares * l1} l={l1} ad={squares * l1 * 0.29} as={squares * l1 * 0.29} pd={2 * (squares * l1 + 0.29)} ps={2 * (squares * l1 + 0.29)}
xl2 drain2 0 vcore vcore sky130_fd_pr__pfet_01v8_hvt w={squares * l2} l={l2} ad={squares * l2 * 0.29} as={squares * l2 * 0.29} pd={2 * (squares * l2 + 0.29)} ps={2 * (squares * l2 + 0.29)}
xl3 drain3 0 vcore vcore sky130_fd_pr__pfet_01v8_hvt w={squares * l3} l={l3} ad={squares * l3 * 0.29} as={squares * l3 * 0.29} pd={2 * (squares * l3 + 0.29)} ps={2 * (squares * l3 + 0.29)}
xl4 drain4 0 vcore vcore sky130_fd_pr__pfet_01v8_hvt w={squares * l4} l={l4} ad={squares * l4 * 0.29} as={squares * l4 * 0.29} pd={2 * (squares * l4 + 0.29)} ps={2 * (squares * l4 + 0.29)}
xl5 drain5 0 vcore vcore sky130_fd_pr__pfet_01v8_hvt w={squares * l5} l={l5} ad={squares * l5 * 0.29} as={squares * l5 * 0.29} pd={2 * (squares * l5 + 0.29)} ps={2 * (squares * l5 + 0.29)}
xl6 drain6 0 vcore vcore sky130_fd_pr__pfet_01v8_hvt w={squares * l6} l={l6} ad={squares * l6 * 0.29} as={squares * l6 * 0.29} pd={2 * (squares * l6 + 0.29)} ps={2 * (squares * l6 + 0.29)}
xl7 drain7 0 vcore vcore sky130_fd_pr__pfet_01v8_hvt w={squares * l7} l={l7} ad={squares * l7 * 0.29} as={squares * l7 * 0.29} pd={2 * (squares * l7 + 0.29)} ps={2 * (squares * l7 + 0.29)}

* LOAD SWITCHES
xw0 drain0 on0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw1 drain1 on1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw2 drain2 on2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw3 drain3 on3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw4 drain4 on4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw5 drain5 on5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw6 drain6 on6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw7 drain7 on7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
option numdgt=7
* gate area of the seven added loads and the eight switches, against the cell's load
let knob_area_um2 = 164 * (0.25^2 + 0.3^2 + 0.35^2 + 0.45^2 + 0.55^2 + 0.7^2 + 1.0^2) + 8 * 2 * 0.5
echo "knob_area_um2 = $&knob_area_um2"
set appendwrite
foreach knob 0 1 2 3 4 5 6 7
  alter vknob dc = $knob
  dc temp 0 70 10 vsel 0 63 1
  wrdata vcore_sweep.txt v(vcore) v(sel) v(knob) i(vdd)
  dc temp 27 27 1 vsel 0 63 1
  wrdata vcore_27c.txt v(vcore) v(sel) v(knob) i(vdd)
end
.endc
.end

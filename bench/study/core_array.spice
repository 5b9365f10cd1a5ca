* NATIVE ARRAY AND TRIM SWITCHES
* The core's DC path without its load: 5 base units and binary trim groups of 1 to 32 native units
* (30 um by 1.8 um), each group's drain switched to vdd by an hvt PMOS from an inverted code bit. Each group
* is one kit device with ngspice's instance multiplier, which is exact without mismatch. Off groups keep
* their sources on vcore, as in the cell.
.subckt core_array vdd vss vcore code0 code1 code2 code3 code4 code5
xbase vdd vcore vcore vss sky130_fd_pr__nfet_05v0_nvt w=30 l=1.8 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=5
xn0 trim0 vcore vcore vss sky130_fd_pr__nfet_05v0_nvt w=30 l=1.8 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1
xn1 trim1 vcore vcore vss sky130_fd_pr__nfet_05v0_nvt w=30 l=1.8 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=2
xn2 trim2 vcore vcore vss sky130_fd_pr__nfet_05v0_nvt w=30 l=1.8 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=4
xn3 trim3 vcore vcore vss sky130_fd_pr__nfet_05v0_nvt w=30 l=1.8 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=8
xn4 trim4 vcore vcore vss sky130_fd_pr__nfet_05v0_nvt w=30 l=1.8 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=16
xn5 trim5 vcore vcore vss sky130_fd_pr__nfet_05v0_nvt w=30 l=1.8 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=32
xs0 trim0 code0_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1 trim1 code1_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2 trim2 code2_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs3 trim3 code3_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs4 trim4 code4_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs5 trim5 code5_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi0p code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0n code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3n code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4p code4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4n code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5p code5_n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5n code5_n code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends core_array

* KNOB DRIVER
* Gate levels of a one-hot select from the integer on node sel, as logic outputs through 2 kohm.
.subckt select_driver sel vdd on0 on1 on2 on3 on4 on5 on6 on7
bon0 d0 0 v = v(vdd) * (abs(floor(v(sel) + 0.5) - 0) < 0.5 ? 1 : 0)
bon1 d1 0 v = v(vdd) * (abs(floor(v(sel) + 0.5) - 1) < 0.5 ? 1 : 0)
bon2 d2 0 v = v(vdd) * (abs(floor(v(sel) + 0.5) - 2) < 0.5 ? 1 : 0)
bon3 d3 0 v = v(vdd) * (abs(floor(v(sel) + 0.5) - 3) < 0.5 ? 1 : 0)
bon4 d4 0 v = v(vdd) * (abs(floor(v(sel) + 0.5) - 4) < 0.5 ? 1 : 0)
bon5 d5 0 v = v(vdd) * (abs(floor(v(sel) + 0.5) - 5) < 0.5 ? 1 : 0)
bon6 d6 0 v = v(vdd) * (abs(floor(v(sel) + 0.5) - 6) < 0.5 ? 1 : 0)
bon7 d7 0 v = v(vdd) * (abs(floor(v(sel) + 0.5) - 7) < 0.5 ? 1 : 0)
ron0 d0 on0 2k
ron1 d1 on1 2k
ron2 d2 on2 2k
ron3 d3 on3 2k
ron4 d4 on4 2k
ron5 d5 on5 2k
ron6 d6 on6 2k
ron7 d7 on7 2k
.ends select_driver

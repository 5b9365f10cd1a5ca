* CODE DRIVER
* Drives code0..code5 from the integer on node sel, as the trim logic's
* outputs would, through a standard cell's output resistance. A DC sweep of
* the source on sel steps through the codes.
.subckt code_driver sel code0 code1 code2 code3 code4 code5 vdd
bcode0 d0 0 v = v(vdd) * (floor(v(sel) + 0.5) - 2 * floor((v(sel) + 0.5) / 2))
bcode1 d1 0 v = v(vdd) * (floor((v(sel) + 0.5) / 2) - 2 * floor((v(sel) + 0.5) / 4))
bcode2 d2 0 v = v(vdd) * (floor((v(sel) + 0.5) / 4) - 2 * floor((v(sel) + 0.5) / 8))
bcode3 d3 0 v = v(vdd) * (floor((v(sel) + 0.5) / 8) - 2 * floor((v(sel) + 0.5) / 16))
bcode4 d4 0 v = v(vdd) * (floor((v(sel) + 0.5) / 16) - 2 * floor((v(sel) + 0.5) / 32))
bcode5 d5 0 v = v(vdd) * (floor((v(sel) + 0.5) / 32) - 2 * floor((v(sel) + 0.5) / 64))
rcode0 d0 code0 2k
rcode1 d1 code1 2k
rcode2 d2 code2 2k
rcode3 d3 code3 2k
rcode4 d4 code4 2k
rcode5 d5 code5 2k
.ends code_driver

* TESTER CHANNEL
* Forced voltage on atest through the channel's resistance, with the pad
* and channel capacitance.
.subckt tester_channel force pad
rchan force pad 50
cpad pad 0 100p
.ends tester_channel

* DIGITAL PIN
* A logic input driven through a standard cell's output resistance.
.subckt digital_pin level pin
rpin level pin 2k
.ends digital_pin

* CMP RECEIVER
* The search logic's input gate on cmp, as transistors, so that a level
* near mid-rail on cmp shows up in the supply current.
.subckt receiver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends receiver

* REFERENCE FIXTURE
* wander-volt as the DC and AC benches use it: code from the integer on sel,
* test_en and test_sel through logic outputs, atest on the tester channel,
* vref into the ADC's 10 pF and cmp into the logic's input gate.
.subckt reference_fixture vdd sel test_en_level test_sel_level force vref cmp
xcode sel code0 code1 code2 code3 code4 code5 vdd code_driver
xtest_en test_en_level test_en digital_pin
xtest_sel test_sel_level test_sel digital_pin
xchannel force atest tester_channel
xtop vdd 0 vref atest test_en test_sel code0 code1 code2 code3 code4 code5 cmp wander_volt_analog
cload vref 0 10p
xrecv cmp recv vdd 0 receiver
.ends reference_fixture

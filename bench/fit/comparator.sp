* model fit: comparator offset through the test mux, at 27 C

.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/fixtures.spice

vdd vdd 0 {vdd}
vtest test_en_level 0 {vdd}
xtest test_en_level test_en digital_pin
vsel test_sel_level 0 0
xsel test_sel_level test_sel digital_pin
xbias vdd 0 test_en pbias_ota pbias_cmp bias

* vref from the buffer's output resistance, vfilt from the ladder's
vvref vref_src 0 0.7
rvref vref_src vref 5k
cvref vref 0 10p
vvfilt vfilt_src 0 0.7
rvfilt vfilt_src vfilt 1G
vforce force 0 0.7
xchannel force atest tester_channel

xmux vdd 0 test_en test_sel vref vfilt atest sig ref test_mux
xcmp vdd 0 sig ref test_en pbias_cmp cmp comparator
xrecv cmp recv vdd 0 receiver

.control
set num_threads=1
option numdgt=7
option temp=27
dc vforce 0.688 0.712 0.1m
wrdata comparator_sweep.txt v(cmp) v(sig)
.endc
.end

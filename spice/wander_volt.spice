* The analog blocks of wander-volt as the trim logic sees them: code0..code5
* come from the logic's code outputs, and cmp goes back to it. Wire loads
* are estimates for a block of about 150 um by 100 um.

.subckt wander_volt_analog vdd vss vref atest test_en test_sel code0 code1 code2 code3 code4 code5 cmp

* BLOCKS
xcore vdd vss code0 code1 code2 code3 code4 code5 test_en vcore vfilt core
xbias vdd vss test_en pbias_ota pbias_cmp bias
xbuffer vdd vss vfilt vref vref pbias_ota buffer
xmux vdd vss test_en test_sel vref vfilt atest sig ref test_mux
xcmp vdd vss sig ref test_en pbias_cmp cmp comparator

* WIRE LOADS
cw_vref vref vss 40f
cw_ota pbias_ota vss 10f
cw_cmpbias pbias_cmp vss 10f
cw_sig sig vss 10f
cw_ref ref vss 10f
cw_atest atest vss 30f
cw_cmp cmp vss 5f
cw_test_en test_en vss 20f
cw_test_sel test_sel vss 5f
cw_code0 code0 vss 5f
cw_code1 code1 vss 5f
cw_code2 code2 vss 5f
cw_code3 code3 vss 5f
cw_code4 code4 vss 5f
cw_code5 code5 vss 5f

.ends wander_volt_analog

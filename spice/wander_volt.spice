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

* START VALUES
* ngspice in HSPICE mode, as sign-off runs it, solves every point of a DC sweep from scratch. Newton's method
* from its default start then fails where 64 bypass switches of the supply-good detector's replica stand in
* series, and on the test mux's guard and sig nodes, which only off switches hold; every point then ended in
* gmin stepping, and some in ngspice's transient fallback. These nodes sit near vcore and vref (0.6 to 0.8 V),
* so they start there (the replica stack's start values are typed out with the core's schematic). A nodeset only
* seeds the first iterations: the solution is the circuit's own.
.nodeset v(xmux.guard)=0.7 v(sig)=0.7
.include ../xschem/core_nodeset.spice

.ends wander_volt_analog

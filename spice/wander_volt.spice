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
* so they start there. A nodeset only seeds the first iterations: the solution is the circuit's own.
.nodeset v(xmux.guard)=0.7 v(sig)=0.7
+ v(xcore.replica1)=0.7 v(xcore.replica2)=0.7 v(xcore.replica3)=0.7 v(xcore.replica4)=0.7 v(xcore.replica5)=0.7 v(xcore.replica6)=0.7 v(xcore.replica7)=0.7 v(xcore.replica8)=0.7
+ v(xcore.replica9)=0.7 v(xcore.replica10)=0.7 v(xcore.replica11)=0.7 v(xcore.replica12)=0.7 v(xcore.replica13)=0.7 v(xcore.replica14)=0.7 v(xcore.replica15)=0.7 v(xcore.replica16)=0.7
+ v(xcore.replica17)=0.7 v(xcore.replica18)=0.7 v(xcore.replica19)=0.7 v(xcore.replica20)=0.7 v(xcore.replica21)=0.7 v(xcore.replica22)=0.7 v(xcore.replica23)=0.7 v(xcore.replica24)=0.7
+ v(xcore.replica25)=0.7 v(xcore.replica26)=0.7 v(xcore.replica27)=0.7 v(xcore.replica28)=0.7 v(xcore.replica29)=0.7 v(xcore.replica30)=0.7 v(xcore.replica31)=0.7 v(xcore.replica32)=0.7
+ v(xcore.replica33)=0.7 v(xcore.replica34)=0.7 v(xcore.replica35)=0.7 v(xcore.replica36)=0.7 v(xcore.replica37)=0.7 v(xcore.replica38)=0.7 v(xcore.replica39)=0.7 v(xcore.replica40)=0.7
+ v(xcore.replica41)=0.7 v(xcore.replica42)=0.7 v(xcore.replica43)=0.7 v(xcore.replica44)=0.7 v(xcore.replica45)=0.7 v(xcore.replica46)=0.7 v(xcore.replica47)=0.7 v(xcore.replica48)=0.7
+ v(xcore.replica49)=0.7 v(xcore.replica50)=0.7 v(xcore.replica51)=0.7 v(xcore.replica52)=0.7 v(xcore.replica53)=0.7 v(xcore.replica54)=0.7 v(xcore.replica55)=0.7 v(xcore.replica56)=0.7
+ v(xcore.replica57)=0.7 v(xcore.replica58)=0.7 v(xcore.replica59)=0.7 v(xcore.replica60)=0.7 v(xcore.replica61)=0.7 v(xcore.replica62)=0.7 v(xcore.replica63)=0.7

.ends wander_volt_analog

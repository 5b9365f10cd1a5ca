* model fit: buffer offset, bandwidth and sourcing limit, with its bias cell

.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/fixtures.spice

vdd vdd 0 {vdd}
vtest test_en_level 0 0
xtest test_en_level test_en digital_pin
xbias vdd 0 test_en pbias_ota pbias_cmp bias
vin source 0 0.7 ac 1
rin source inp 1Meg
xbuffer vdd 0 inp vref vref pbias_ota buffer
cload vref 0 10p
iload vref 0 0

.control
set num_threads=1
option numdgt=7

* offset over temperature
dc temp 0 70 5
let offset = v(vref) - v(inp)
wrdata buffer_offset.txt offset

* bandwidth and sourcing limit at 27 C, where the search runs
option temp=27
ac dec 20 100 100meg
let gain_db = vdb(vref)
wrdata buffer_ac.txt gain_db
dc iload 0 200u 100n
wrdata buffer_load.txt v(vref)
.endc
.end

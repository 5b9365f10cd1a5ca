* Start values for the replica stack of the supply-good detector, for a deck that holds the core alone as
* instance xcore. ngspice in HSPICE mode solves every point of a DC sweep from scratch, and Newton's method
* from its default start fails on 64 switches in series; the stack's nodes sit near vcore. A nodeset only
* seeds the first iterations. The whole circuit carries the same start values in spice/wander_volt.spice.
.nodeset
+ v(xcore.replica1)=0.7 v(xcore.replica2)=0.7 v(xcore.replica3)=0.7 v(xcore.replica4)=0.7 v(xcore.replica5)=0.7 v(xcore.replica6)=0.7 v(xcore.replica7)=0.7 v(xcore.replica8)=0.7
+ v(xcore.replica9)=0.7 v(xcore.replica10)=0.7 v(xcore.replica11)=0.7 v(xcore.replica12)=0.7 v(xcore.replica13)=0.7 v(xcore.replica14)=0.7 v(xcore.replica15)=0.7 v(xcore.replica16)=0.7
+ v(xcore.replica17)=0.7 v(xcore.replica18)=0.7 v(xcore.replica19)=0.7 v(xcore.replica20)=0.7 v(xcore.replica21)=0.7 v(xcore.replica22)=0.7 v(xcore.replica23)=0.7 v(xcore.replica24)=0.7
+ v(xcore.replica25)=0.7 v(xcore.replica26)=0.7 v(xcore.replica27)=0.7 v(xcore.replica28)=0.7 v(xcore.replica29)=0.7 v(xcore.replica30)=0.7 v(xcore.replica31)=0.7 v(xcore.replica32)=0.7
+ v(xcore.replica33)=0.7 v(xcore.replica34)=0.7 v(xcore.replica35)=0.7 v(xcore.replica36)=0.7 v(xcore.replica37)=0.7 v(xcore.replica38)=0.7 v(xcore.replica39)=0.7 v(xcore.replica40)=0.7
+ v(xcore.replica41)=0.7 v(xcore.replica42)=0.7 v(xcore.replica43)=0.7 v(xcore.replica44)=0.7 v(xcore.replica45)=0.7 v(xcore.replica46)=0.7 v(xcore.replica47)=0.7 v(xcore.replica48)=0.7
+ v(xcore.replica49)=0.7 v(xcore.replica50)=0.7 v(xcore.replica51)=0.7 v(xcore.replica52)=0.7 v(xcore.replica53)=0.7 v(xcore.replica54)=0.7 v(xcore.replica55)=0.7 v(xcore.replica56)=0.7
+ v(xcore.replica57)=0.7 v(xcore.replica58)=0.7 v(xcore.replica59)=0.7 v(xcore.replica60)=0.7 v(xcore.replica61)=0.7 v(xcore.replica62)=0.7 v(xcore.replica63)=0.7

* The parts that the supply-event benches (ramp and dip) share.

* One bypass switch alone, diode-connected with its source at the target. Its gate-source voltage at 10 nA
* per square is the switches' threshold here: below it a switch needs over 0.1 ms to follow a 1 pF node.
vswitch_source switch_source 0 0.7
iswitch 0 switch_gate 28n
xswitch switch_gate switch_gate switch_source 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The run's length past the supply's final value, read by the decks as @vevent_tail[dc]. The supply
* edge's kick holds the timer empty for up to about 5 ms at slow, so the run goes on 15 ms past the supply's
* final value, and the post still finds 5 ms past the bypass opening.
vevent_tail event_tail 0 15m

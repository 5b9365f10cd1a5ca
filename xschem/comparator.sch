v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -400 -540 0 0 {name=p_inn lab=inn}
C {devices/ipin.sym} -400 -520 0 0 {name=p_test_en lab=test_en}
C {devices/ipin.sym} -400 -500 0 0 {name=p_pbias lab=pbias}
C {devices/opin.sym} -400 -480 0 0 {name=p_out lab=out}
T {INPUT STAGE} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MT0 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 lab=vdd}
T {tail of eight bias units} 160 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MT1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MT2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MT3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MT4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MT5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MT6 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MT7 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M1 W=40 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l33 lab=first}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l36 lab=vdd}
T {pair area set by offset} 60 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M2 W=40 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l37 lab=stage1}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M3 W=12 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l41 lab=first}
C {devices/lab_pin.sym} 80 0 0 0 {name=l42 lab=first}
C {devices/lab_pin.sym} 120 30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l44 lab=vss}
T {load area set by offset} 60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4 W=12 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l45 lab=stage1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l46 lab=first}
C {devices/lab_pin.sym} 320 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l48 lab=vss}
T {SECOND STAGE} 600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M7 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l49 lab=stage2}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l50 lab=pbias}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M6 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l53 lab=stage2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l54 lab=stage1}
C {devices/lab_pin.sym} 720 30 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l56 lab=vss}
T {trip point at the mirror level} 660 45 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} 800 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M8 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l57 lab=out}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l58 lab=stage2}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 880 0 0 0 {name=l62 lab=stage2}
C {devices/lab_pin.sym} 920 30 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l64 lab=vss}
T {ENABLE} 1100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M10 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l65 lab=test_en_b}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l66 lab=test_en}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l69 lab=test_en_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l70 lab=test_en}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l73 lab=stage1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l74 lab=test_en_b}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l76 lab=vss}
T {clamps stage1 low when off} 1360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l77 lab=stage2}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l78 lab=test_en}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l80 lab=vdd}
T {holds stage2 high when off} 1360 -155 0 0 0.2 0.2 {}

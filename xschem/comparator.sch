v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail of eight bias units for a 15 us decision} 20 -720 0 0 0.25 0.25 {}
T {lvt pair 40/16 for headroom at 1.6 V, 0 C} 180 -420 0 0 0.2 0.2 {}
T {and offset sigma 0.6 mV; body on vdd} 180 -400 0 0 0.2 0.2 {}
T {load 12/20, area set by offset} 240 -90 0 0 0.2 0.2 {}
T {0.5/1 nulls the built-in offset,} 820 -90 0 0 0.2 0.2 {}
T {trip point at the mirror level} 820 -70 0 0 0.2 0.2 {}
T {logic at L = 0.5 um: minimum length leaked 65 nA at fast with test mode off} 1000 0 0 0 0.2 0.2 {}
T {clamps stage1 when off} 640 -120 0 0 0.2 0.2 {}
T {holds stage2 high when off} 960 -420 0 0 0.2 0.2 {}
T {INPUT STAGE} 20 -780 0 0 0.3 0.3 {}
T {SECOND STAGE} 860 -780 0 0 0.3 0.3 {}
T {OUTPUT} 1080 -780 0 0 0.3 0.3 {}
T {ENABLE} 1360 -780 0 0 0.3 0.3 {}
N 40 -540 40 -570 {}
N 40 -570 40 -640 {}
N 0 -540 0 -600 {}
N 40 -510 40 -460 {}
N 140 -540 140 -570 {}
N 140 -570 140 -640 {}
N 100 -540 100 -600 {}
N 140 -510 140 -460 {}
N 240 -540 240 -570 {}
N 240 -570 240 -640 {}
N 200 -540 200 -600 {}
N 240 -510 240 -460 {}
N 340 -540 340 -570 {}
N 340 -570 340 -640 {}
N 300 -540 300 -600 {}
N 340 -510 340 -460 {}
N 440 -540 440 -570 {}
N 440 -570 440 -640 {}
N 400 -540 400 -600 {}
N 440 -510 440 -460 {}
N 540 -540 540 -570 {}
N 540 -570 540 -640 {}
N 500 -540 500 -600 {}
N 540 -510 540 -460 {}
N 640 -540 640 -570 {}
N 640 -570 640 -640 {}
N 600 -540 600 -600 {}
N 640 -510 640 -460 {}
N 740 -540 740 -570 {}
N 740 -570 740 -640 {}
N 700 -540 700 -600 {}
N 740 -510 740 -460 {}
N -160 -600 0 -600 {lab=pbias}
N 0 -600 100 -600 {lab=pbias}
N 100 -600 200 -600 {lab=pbias}
N 200 -600 300 -600 {lab=pbias}
N 300 -600 400 -600 {lab=pbias}
N 400 -600 500 -600 {lab=pbias}
N 500 -600 600 -600 {lab=pbias}
N 600 -600 700 -600 {lab=pbias}
N 700 -600 880 -600 {lab=pbias}
N 40 -460 140 -460 {lab=tail}
N 140 -460 240 -460 {lab=tail}
N 240 -460 340 -460 {lab=tail}
N 340 -460 440 -460 {lab=tail}
N 440 -460 480 -460 {lab=tail}
N 480 -460 540 -460 {lab=tail}
N 540 -460 640 -460 {lab=tail}
N 640 -460 740 -460 {lab=tail}
N 320 -370 320 -460 {}
N 480 -370 480 -460 {}
N 200 -340 280 -340 {}
N 520 -340 620 -340 {}
N 320 -340 350 -340 {}
N 480 -340 450 -340 {}
N 320 -310 320 -250 {lab=first}
N 320 -250 320 -190 {lab=first}
N 480 -310 480 -250 {lab=stage1}
N 480 -250 480 -190 {lab=stage1}
N 320 -250 400 -250 {}
N 400 -250 400 -160 {}
N 360 -160 400 -160 {}
N 400 -160 440 -160 {}
N 320 -160 320 -130 {}
N 320 -130 320 -40 {}
N 480 -160 480 -130 {}
N 480 -130 480 -40 {}
N 920 -340 920 -370 {}
N 920 -370 920 -640 {}
N 880 -340 880 -600 {}
N 920 -310 920 -250 {lab=stage2}
N 920 -250 920 -190 {lab=stage2}
N 920 -160 920 -130 {}
N 920 -130 920 -40 {}
N 480 -250 760 -250 {}
N 760 -250 840 -250 {}
N 840 -250 840 -160 {}
N 840 -160 880 -160 {}
N 1080 -340 1080 -250 {}
N 1080 -250 1080 -160 {}
N 1120 -310 1120 -250 {lab=out}
N 1120 -250 1120 -190 {lab=out}
N 1120 -250 1200 -250 {}
N 1120 -340 1120 -370 {}
N 1120 -370 1120 -640 {}
N 1120 -160 1120 -130 {}
N 1120 -130 1120 -40 {}
N 1380 -340 1380 -250 {}
N 1380 -250 1380 -160 {}
N 1300 -250 1380 -250 {}
N 1420 -310 1420 -250 {lab=test_en_b}
N 1420 -250 1420 -190 {lab=test_en_b}
N 1420 -250 1480 -250 {}
N 1420 -340 1420 -370 {}
N 1420 -370 1420 -640 {}
N 1420 -160 1420 -130 {}
N 1420 -130 1420 -40 {}
N 760 -250 760 -190 {}
N 760 -160 760 -130 {}
N 760 -130 760 -40 {}
N 1020 -480 1020 -510 {}
N 1020 -510 1020 -640 {}
N 920 -250 1020 -250 {}
N 1020 -250 1050 -250 {}
N 1050 -250 1080 -250 {}
N 1020 -450 1020 -250 {}
N -160 -640 40 -640 {lab=vdd}
N 40 -640 140 -640 {lab=vdd}
N 140 -640 240 -640 {lab=vdd}
N 240 -640 340 -640 {lab=vdd}
N 340 -640 440 -640 {lab=vdd}
N 440 -640 540 -640 {lab=vdd}
N 540 -640 640 -640 {lab=vdd}
N 640 -640 740 -640 {lab=vdd}
N 740 -640 920 -640 {lab=vdd}
N 920 -640 1020 -640 {lab=vdd}
N 1020 -640 1120 -640 {lab=vdd}
N 1120 -640 1420 -640 {lab=vdd}
N -160 -40 320 -40 {lab=vss}
N 320 -40 480 -40 {lab=vss}
N 480 -40 760 -40 {lab=vss}
N 760 -40 920 -40 {lab=vss}
N 920 -40 1120 -40 {lab=vss}
N 1120 -40 1420 -40 {lab=vss}
C {devices/iopin.sym} -160 -640 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 -40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 200 -340 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 620 -340 0 1 {name=p4 lab=inn}
C {devices/ipin.sym} 1300 -250 0 0 {name=p5 lab=test_en}
C {devices/ipin.sym} -160 -600 0 0 {name=p6 lab=pbias}
C {devices/opin.sym} 1200 -250 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 20 -540 0 0 {name=MT0 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -540 0 0 {name=MT1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 -540 0 0 {name=MT2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -540 0 0 {name=MT3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 -540 0 0 {name=MT4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -540 0 0 {name=MT5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -540 0 0 {name=MT6 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -540 0 0 {name=MT7 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -340 0 0 {name=M1 W=40 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -340 0 1 {name=M2 W=40 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 350 -340 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 450 -340 0 0 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -160 0 1 {name=M3 W=12 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 -160 0 0 {name=M4 W=12 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -340 0 0 {name=M7 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=M6 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -340 0 0 {name=M8 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -160 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -340 0 0 {name=M10 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -250 0 1 {name=l3 lab=test_en_b}
C {sky130_fd_pr/nfet_01v8.sym} 740 -160 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l4 lab=test_en_b}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -480 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -480 0 0 {name=l5 lab=test_en}
C {devices/lab_pin.sym} 40 -460 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 400 -250 0 0 {name=l7 lab=first}
C {devices/lab_pin.sym} 840 -250 0 0 {name=l8 lab=stage1}
C {devices/lab_pin.sym} 1050 -250 0 0 {name=l9 lab=stage2}

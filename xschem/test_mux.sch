v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INVERTERS} 40 -420 0 0 0.3 0.3 {}
T {VREF SELECT} 600 -420 0 0 0.3 0.3 {}
T {VFILT SELECT} 1300 -420 0 0 0.3 0.3 {}
T {logic at L = 0.5 um: minimum length leaked 65 nA at fast with test mode off} 40 380 0 0 0.25 0.25 {}
T {SWITCHES} 2080 -420 0 0 0.3 0.3 {}
T {1/0.15 switches: minimum length, low on-resistance} 2080 200 0 0 0.2 0.2 {}
T {0.42/0.15: minimum size on vfilt, the GOhm node} 2600 230 0 0 0.2 0.2 {}
T {NMOS alone on vfilt; guard held at vref while off,
so the device on vfilt sees almost no voltage} 2820 -300 0 0 0.2 0.2 {}
N 120 -200 120 -230 {}
N 120 -230 120 -300 {}
N 120 0 120 30 {}
N 120 30 120 300 {}
N 80 -200 80 -100 {}
N 80 -100 80 0 {}
N 120 -170 120 -100 {}
N 120 -100 120 -30 {}
N 0 -100 80 -100 {}
N 120 -100 160 -100 {}
N 420 -200 420 -230 {}
N 420 -230 420 -300 {}
N 420 0 420 30 {}
N 420 30 420 300 {}
N 380 -200 380 -100 {}
N 380 -100 380 0 {}
N 420 -170 420 -100 {}
N 420 -100 420 -30 {}
N 300 -100 380 -100 {}
N 420 -100 460 -100 {}
N 720 -200 720 -230 {}
N 720 -230 720 -300 {}
N 920 -200 920 -230 {}
N 920 -230 920 -300 {}
N 720 200 720 230 {}
N 720 230 720 300 {}
N 1120 -200 1120 -230 {}
N 1120 -230 1120 -300 {}
N 1120 0 1120 30 {}
N 1120 30 1120 300 {}
N 720 -170 720 -100 {}
N 720 -100 720 -30 {}
N 920 -170 920 -100 {}
N 720 -100 920 -100 {}
N 920 -100 1080 -100 {}
N 1080 -200 1080 -100 {}
N 1080 -100 1080 0 {}
N 720 30 720 100 {}
N 720 100 720 170 {}
N 720 0 750 0 {}
N 1120 -170 1120 -100 {}
N 1120 -100 1120 -30 {}
N 1120 -100 1160 -100 {}
N 1420 -200 1420 -230 {}
N 1420 -230 1420 -300 {}
N 1620 -200 1620 -230 {}
N 1620 -230 1620 -300 {}
N 1420 200 1420 230 {}
N 1420 230 1420 300 {}
N 1820 -200 1820 -230 {}
N 1820 -230 1820 -300 {}
N 1820 0 1820 30 {}
N 1820 30 1820 300 {}
N 1420 -170 1420 -100 {}
N 1420 -100 1420 -30 {}
N 1620 -170 1620 -100 {}
N 1420 -100 1620 -100 {}
N 1620 -100 1780 -100 {}
N 1780 -200 1780 -100 {}
N 1780 -100 1780 0 {}
N 1420 30 1420 100 {}
N 1420 100 1420 170 {}
N 1420 0 1450 0 {}
N 1820 -170 1820 -100 {}
N 1820 -100 1820 -30 {}
N 1820 -100 1860 -100 {}
N 2120 -30 2120 -60 {}
N 2120 -60 2170 -60 {}
N 2170 -60 2220 -60 {}
N 2220 -60 2220 -30 {}
N 2120 30 2120 60 {}
N 2120 60 2170 60 {}
N 2170 60 2220 60 {}
N 2220 60 2220 30 {}
N 2120 0 2150 0 {}
N 2220 0 2190 0 {}
N 2170 -60 2170 -140 {}
N 2170 60 2170 140 {}
N 2420 -30 2420 -60 {}
N 2420 -60 2470 -60 {}
N 2470 -60 2520 -60 {}
N 2520 -60 2520 -30 {}
N 2420 30 2420 60 {}
N 2420 60 2470 60 {}
N 2470 60 2520 60 {}
N 2520 60 2520 30 {}
N 2420 0 2450 0 {}
N 2520 0 2490 0 {}
N 2470 -60 2470 -140 {}
N 2720 -30 2720 -60 {}
N 2720 -60 2770 -60 {}
N 2770 -60 2820 -60 {}
N 2820 -60 2820 -30 {}
N 2720 30 2720 60 {}
N 2720 60 2770 60 {}
N 2770 60 2820 60 {}
N 2820 60 2820 30 {}
N 2720 0 2750 0 {}
N 2820 0 2790 0 {}
N 2770 -60 2770 -170 {}
N 2770 -230 2770 -260 {}
N 2520 60 2620 60 {}
N 2620 60 2720 60 {}
N 2620 60 2620 140 {}
N -40 -300 120 -300 {}
N 120 -300 420 -300 {}
N 420 -300 720 -300 {}
N 720 -300 920 -300 {}
N 920 -300 1120 -300 {}
N 1120 -300 1420 -300 {}
N 1420 -300 1620 -300 {}
N 1620 -300 1820 -300 {}
N -40 300 120 300 {}
N 120 300 420 300 {}
N 420 300 720 300 {}
N 720 300 1120 300 {}
N 1120 300 1420 300 {}
N 1420 300 1820 300 {}
C {devices/iopin.sym} -40 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 300 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -100 0 0 {name=p3 lab=test_en}
C {devices/ipin.sym} 300 -100 0 0 {name=p4 lab=test_sel}
C {devices/iopin.sym} 2470 -140 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} 2770 -260 0 0 {name=p6 lab=vfilt}
C {devices/iopin.sym} 2170 -140 0 0 {name=p7 lab=atest}
C {devices/iopin.sym} 2620 140 0 0 {name=p8 lab=sig}
C {devices/iopin.sym} 2170 140 0 0 {name=p9 lab=ref}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l1 lab=test_en_b}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M3 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l2 lab=test_sel_b}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M5 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M6 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M7 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M8 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M9 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l3 lab=test_en}
C {devices/lab_pin.sym} 680 0 0 0 {name=l4 lab=test_en}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l5 lab=test_sel_b}
C {devices/lab_pin.sym} 680 200 0 0 {name=l6 lab=test_sel_b}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l7 lab=vref_off}
C {devices/lab_pin.sym} 720 100 0 1 {name=l8 lab=vref_stack}
C {devices/lab_pin.sym} 750 0 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 1160 -100 0 1 {name=l10 lab=vref_on}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M11 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M12 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M13 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M14 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M15 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l11 lab=test_en}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l12 lab=test_en}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l13 lab=test_sel}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l14 lab=test_sel}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l15 lab=vfilt_off}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l16 lab=vfilt_stack}
C {devices/lab_pin.sym} 1450 0 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1860 -100 0 1 {name=l18 lab=vfilt_on}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 2 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2150 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2190 0 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l21 lab=test_en}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l22 lab=test_en_b}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2540 0 2 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2450 0 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2490 0 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l25 lab=vref_on}
C {devices/lab_pin.sym} 2560 0 0 1 {name=l26 lab=vref_off}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 0 2 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2750 0 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2790 0 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l29 lab=vfilt_on}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l30 lab=vfilt_off}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -200 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2730 -200 0 0 {name=l31 lab=vfilt_on}
C {devices/lab_pin.sym} 2770 -200 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 2770 -100 0 1 {name=l33 lab=guard}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -100 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 -130 0 1 {name=l34 lab=vref}
C {devices/lab_pin.sym} 2930 -100 0 0 {name=l35 lab=vfilt_off}
C {devices/lab_pin.sym} 2970 -70 0 1 {name=l36 lab=guard}
C {devices/lab_pin.sym} 2970 -100 0 1 {name=l37 lab=vss}

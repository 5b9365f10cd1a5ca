v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p_test_en lab=test_en}
C {devices/opin.sym} -400 -540 0 0 {name=p_pbias_ota lab=pbias_ota}
C {devices/opin.sym} -400 -520 0 0 {name=p_pbias_cmp lab=pbias_cmp}
T {REFERENCE CURRENT} -20 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=M1 W=25 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {replica native, about 4 nA at tt} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=nbias}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {BUFFER BIAS} 500 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l9 lab=pbias_ota}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=pbias_ota}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
T {bias unit} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l13 lab=pbias_ota}
C {devices/lab_pin.sym} 480 200 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 520 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l16 lab=vss}
T {COMPARATOR BIAS} 1000 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l17 lab=pbias_cmp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=pbias_cmp}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 lab=vdd}
T {bias unit} 960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=pbias_cmp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=test_en}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {holds the tail off in normal mode} 1260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l25 lab=pbias_cmp}
C {devices/lab_pin.sym} 980 200 0 0 {name=l26 lab=test_en}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l27 lab=comparator_leg}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M8 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l29 lab=comparator_leg}
C {devices/lab_pin.sym} 980 400 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l32 lab=vss}
T {START-UP KICK} 1700 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l34 lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M9 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l35 lab=kick}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l36 lab=kick}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M10 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l39 lab=pbias_ota}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l40 lab=kick}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l42 lab=vss}
T {The supply ramp through C1 pulls pbias_ota down and speeds up the buffer at power-up.
The native has no zero-current state, so the bias starts without it, only slower.} 1700 350 0 0 0.2 0.2 {}

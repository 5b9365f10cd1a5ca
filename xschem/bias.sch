v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -320 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -200 -290 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} 900 200 0 0 {name=p_test_en lab=test_en}
C {devices/opin.sym} 700 100 0 0 {name=p_pbias_ota lab=pbias_ota}
C {devices/opin.sym} 1420 100 0 0 {name=p_pbias_cmp lab=pbias_cmp}
T {REFERENCE CURRENT} -60 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=M1 W=25 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 200 0 1 {name=l3 sig_type=std_logic lab=vss}
N 20 230 20 250 {lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l4 sig_type=std_logic lab=vss}
N 20 30 20 100 {lab=nbias}
N 20 100 20 170 {lab=nbias}
N -20 0 -40 0 {lab=nbias}
N -40 0 -40 100 {lab=nbias}
N -40 100 20 100 {lab=nbias}
N -20 200 -40 200 {lab=nbias}
N -40 200 -40 100 {lab=nbias}
N -40 200 -40 300 {lab=nbias}
N -40 300 460 300 {lab=nbias}
N 460 300 960 300 {lab=nbias}
C {devices/lab_pin.sym} -40 300 0 0 {name=l5 sig_type=std_logic lab=nbias}
T {replica native, about 4 nA at tt} 40 -20 0 0 0.2 0.2 {}
T {BUFFER BIAS} 440 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 520 -30 520 -50 {lab=vdd}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 200 0 1 {name=l8 sig_type=std_logic lab=vss}
N 520 230 520 250 {lab=vss}
C {devices/lab_pin.sym} 520 250 0 1 {name=l9 sig_type=std_logic lab=vss}
N 480 0 460 0 {lab=pbias_ota}
N 460 0 460 100 {lab=pbias_ota}
N 460 100 520 100 {lab=pbias_ota}
N 520 30 520 100 {lab=pbias_ota}
N 520 100 520 170 {lab=pbias_ota}
N 520 100 700 100 {lab=pbias_ota}
N 460 300 460 200 {lab=nbias}
N 460 200 480 200 {lab=nbias}
T {bias unit} 540 -20 0 0 0.2 0.2 {}
T {COMPARATOR BIAS} 940 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 1020 -30 1020 -50 {lab=vdd}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 1320 -30 1320 -50 {lab=vdd}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l14 sig_type=std_logic lab=test_en}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M8 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l16 sig_type=std_logic lab=vss}
N 1020 430 1020 450 {lab=vss}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l17 sig_type=std_logic lab=vss}
N 980 0 960 0 {lab=pbias_cmp}
N 960 0 960 100 {lab=pbias_cmp}
N 960 100 1020 100 {lab=pbias_cmp}
N 1020 30 1020 100 {lab=pbias_cmp}
N 1020 100 1020 170 {lab=pbias_cmp}
N 1020 100 1320 100 {lab=pbias_cmp}
N 1320 100 1420 100 {lab=pbias_cmp}
N 1320 30 1320 100 {lab=pbias_cmp}
N 900 200 980 200 {lab=test_en}
N 1020 230 1020 370 {lab=comparator_leg}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l18 sig_type=std_logic lab=comparator_leg}
N 960 300 960 400 {lab=nbias}
N 960 400 980 400 {lab=nbias}
T {bias unit} 1040 -20 0 0 0.2 0.2 {}
T {holds the tail off in normal mode} 1340 -20 0 0 0.2 0.2 {}
T {START-UP KICK} 1640 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 1700 -30 1700 -50 {lab=vdd}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M9 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1720 230 1720 250 {lab=vss}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M10 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l22 sig_type=std_logic lab=vss}
N 2020 230 2020 250 {lab=vss}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l23 sig_type=std_logic lab=vss}
N 1700 30 1700 100 {lab=kick}
N 1700 100 1720 100 {lab=kick}
N 1720 100 1720 170 {lab=kick}
N 1680 200 1660 200 {lab=kick}
N 1660 200 1660 100 {lab=kick}
N 1660 100 1700 100 {lab=kick}
N 1720 100 1960 100 {lab=kick}
N 1960 100 1960 200 {lab=kick}
N 1960 200 1980 200 {lab=kick}
C {devices/lab_pin.sym} 1960 100 0 1 {name=l24 sig_type=std_logic lab=kick}
N 2020 170 2020 130 {lab=pbias_ota}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l25 sig_type=std_logic lab=pbias_ota}
T {The supply ramp through C1 pulls pbias_ota down and speeds up the buffer at power-up.
The native has no zero-current state, so the bias starts without it, only slower.} 1640 350 0 0 0.2 0.2 {}

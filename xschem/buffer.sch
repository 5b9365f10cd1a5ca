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
C {devices/opin.sym} -400 -520 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -400 -500 0 0 {name=p_pbias lab=pbias}
T {INPUT STAGE} -20 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1 W=16 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=vdd}
T {tail at 8x the bias unit} 160 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=M2 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=mirror}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=tail}
T {lvt in its own well for 0.7 V at 1.6 V} -40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=M3 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l9 lab=first}
C {devices/lab_pin.sym} 380 100 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 420 70 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 100 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M4 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=l13 lab=mirror}
C {devices/lab_pin.sym} -20 350 0 0 {name=l14 lab=mirror}
C {devices/lab_pin.sym} 20 380 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 350 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=M5 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 320 0 1 {name=l17 lab=first}
C {devices/lab_pin.sym} 380 350 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 420 380 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 350 0 1 {name=l20 lab=vss}
T {OUTPUT STAGE} 900 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M6 W=80 L=4 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l24 lab=vdd}
T {40x the bias unit} 860 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=M7 W=10 L=2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 320 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 880 350 0 0 {name=l26 lab=first}
C {devices/lab_pin.sym} 920 380 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 920 350 0 1 {name=l28 lab=vss}
T {current density of M5} 860 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 150 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 120 0 0 {name=l29 lab=first}
C {devices/lab_pin.sym} 700 180 0 0 {name=l30 lab=out}
T {Miller, 2.9 pF} 660 195 0 0 0.2 0.2 {}

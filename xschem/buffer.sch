v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -420 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -200 -390 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} 400 -40 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} 0 -40 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} 1460 0 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -100 -220 0 0 {name=p_pbias lab=pbias}
T {INPUT STAGE} 40 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -220 0 0 {name=M1 W=16 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 320 -250 320 -270 {lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -100 -220 280 -220 {lab=pbias}
N 320 -190 320 -120 {lab=tail}
N 120 -120 320 -120 {lab=tail}
N 320 -120 520 -120 {lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -40 0 0 {name=M2 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l3 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -40 0 0 {name=M3 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l4 sig_type=std_logic lab=tail}
N 120 -120 120 -70 {lab=tail}
N 520 -120 520 -70 {lab=tail}
N 0 -40 80 -40 {lab=inn}
N 400 -40 480 -40 {lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M4 W=8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 200 0 1 {name=l5 sig_type=std_logic lab=vss}
N 120 230 120 250 {lab=vss}
C {devices/lab_pin.sym} 120 250 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M5 W=8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 200 0 1 {name=l7 sig_type=std_logic lab=vss}
N 520 230 520 250 {lab=vss}
C {devices/lab_pin.sym} 520 250 0 1 {name=l8 sig_type=std_logic lab=vss}
N 120 -10 120 140 {lab=mirror}
N 120 140 120 170 {lab=mirror}
N 80 200 80 140 {lab=mirror}
N 80 140 120 140 {lab=mirror}
N 120 140 460 140 {lab=mirror}
N 460 140 460 200 {lab=mirror}
N 460 200 480 200 {lab=mirror}
N 520 -10 520 60 {lab=first}
N 520 60 520 170 {lab=first}
T {tail, 8 bias units} 340 -200 0 0 0.2 0.2 {}
T {lvt, so the tail keeps
its headroom at 1.6 V} 340 0 0 0 0.2 0.2 {}
T {8 x 20 um each: the
mirror set most of vref's
flicker noise at 1 x 2 um} 220 250 0 0 0.2 0.2 {}
T {CLASS-AB CONTROL} 700 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -220 0 0 {name=M8 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 920 -250 920 -270 {lab=vdd}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M9 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 200 0 1 {name=l12 sig_type=std_logic lab=vss}
N 720 230 720 250 {lab=vss}
C {devices/lab_pin.sym} 720 250 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 200 0 0 {name=l14 sig_type=std_logic lab=nmid}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M10 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M11 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l17 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
N 520 60 720 60 {lab=first}
N 720 60 920 60 {lab=first}
N 920 60 1020 60 {lab=first}
N 1020 60 1140 60 {lab=first}
N 720 170 720 60 {lab=first}
N 920 30 920 60 {lab=first}
N 1020 30 1020 60 {lab=first}
N 920 -190 920 -100 {lab=gp}
N 920 -100 920 -30 {lab=gp}
C {sky130_fd_pr/pfet_01v8.sym} 780 -220 0 0 {name=M18 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -220 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 800 -250 800 -270 {lab=vdd}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -220 0 0 {name=l21 sig_type=std_logic lab=pbias}
N 800 -190 800 -100 {lab=gp}
N 800 -100 920 -100 {lab=gp}
N 920 -100 1020 -100 {lab=gp}
N 1020 -100 1080 -100 {lab=gp}
N 1080 -100 1160 -100 {lab=gp}
N 1020 -30 1020 -100 {lab=gp}
T {two bias units into gp (M8, M18)
and the same two out of first by M9.
Two units, not one, halve the noise
that gp hands to the pull-up} 700 -160 0 0 0.2 0.2 {}
T {M10 and M11 hold the sum of the two
gate drives, so the idle device keeps
about half its quiescent current} 760 100 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 1180 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -220 0 0 {name=M6 W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 1220 -250 1220 -270 {lab=vdd}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M7 W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l24 sig_type=std_logic lab=vss}
N 1220 230 1220 250 {lab=vss}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1160 -100 1160 -220 {lab=gp}
N 1160 -220 1180 -220 {lab=gp}
N 1140 60 1140 200 {lab=first}
N 1140 200 1180 200 {lab=first}
N 1220 -190 1220 0 {lab=out}
N 1220 0 1220 170 {lab=out}
N 1220 0 1350 0 {lab=out}
N 1350 0 1460 0 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 100 0 0 {name=C1 model=cap_mim_m3_1 W=58 L=58 MF=1 spiceprefix=X}
N 1350 0 1350 70 {lab=out}
N 1140 200 1140 300 {lab=first}
N 1140 300 1350 300 {lab=first}
N 1350 300 1350 130 {lab=first}
T {pull-up driven by the loop:
sources 200 nA with room to spare} 1240 -200 0 0 0.2 0.2 {}
T {about 89 nA idle at tt, set
by M14 and M15 through M10, M11;
above the gp pole M7 alone sets
the second pole, at over twice
the crossover} 1240 240 0 0 0.2 0.2 {}
T {Miller, 6.7 pF} 1380 120 0 0 0.2 0.2 {}
T {CLASS-AB REFERENCES} 1560 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -220 0 0 {name=M12 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 1620 -250 1620 -270 {lab=vdd}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -220 0 0 {name=l28 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M13 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M14 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1620 230 1620 250 {lab=vss}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1620 -190 1620 -120 {lab=vbn}
N 1620 -120 1620 -80 {lab=vbn}
N 1620 -80 1620 -30 {lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -220 0 0 {name=M19 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -220 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 1500 -250 1500 -270 {lab=vdd}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -220 0 0 {name=l34 sig_type=std_logic lab=pbias}
N 1500 -190 1500 -120 {lab=vbn}
N 1500 -120 1620 -120 {lab=vbn}
N 1580 0 1560 0 {lab=vbn}
N 1560 0 1560 -80 {lab=vbn}
N 1560 -80 1620 -80 {lab=vbn}
C {devices/lab_pin.sym} 1560 -80 0 0 {name=l35 sig_type=std_logic lab=vbn}
N 1620 30 1620 120 {lab=nmid}
N 1620 120 1620 170 {lab=nmid}
N 1580 200 1560 200 {lab=nmid}
N 1560 200 1560 120 {lab=nmid}
N 1560 120 1620 120 {lab=nmid}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l36 sig_type=std_logic lab=nmid}
N 1620 120 1780 120 {lab=nmid}
N 1780 120 1780 200 {lab=nmid}
N 1780 200 1880 200 {lab=nmid}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -220 0 0 {name=M15 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1920 -250 1920 -270 {lab=vdd}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=M16 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l39 sig_type=std_logic lab=pmid}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M17 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1920 230 1920 250 {lab=vss}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1880 -220 1860 -220 {lab=pmid}
N 1860 -220 1860 -150 {lab=pmid}
N 1860 -150 1920 -150 {lab=pmid}
N 1920 -190 1920 -150 {lab=pmid}
N 1920 -150 1920 -30 {lab=pmid}
C {devices/lab_pin.sym} 1860 -150 0 0 {name=l42 sig_type=std_logic lab=pmid}
N 1880 0 1860 0 {lab=vbp}
N 1860 0 1860 80 {lab=vbp}
N 1860 80 1920 80 {lab=vbp}
N 1920 30 1920 80 {lab=vbp}
N 1920 80 1920 170 {lab=vbp}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l43 sig_type=std_logic lab=vbp}
T {M13, M14 copy M10, M7:
vbn is two gate drives} 1640 30 0 0 0.2 0.2 {}
T {M15, M16 copy M6, M11} 1940 -200 0 0 0.2 0.2 {}
T {M9, M14, M17 share one
4 x 20 um geometry and
carry the two units of
M12 and M19} 1640 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 140 0 0 {name=l45 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1350 300 0 1 {name=l46 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1160 -100 0 1 {name=l47 sig_type=std_logic lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -40 0 0 {name=C2 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
N 1080 -100 1080 -70 {lab=gp}
C {devices/lab_pin.sym} 1080 -10 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {3.5 pF, gp on the top plate:
holds M6's gate drive still
above a few kHz, against the
supply and the class-AB noise} 1100 -60 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p_test_en lab=test_en}
C {devices/ipin.sym} -400 -540 0 0 {name=p_test_sel lab=test_sel}
C {devices/iopin.sym} -400 -520 0 0 {name=p_vref lab=vref}
C {devices/iopin.sym} -400 -500 0 0 {name=p_vfilt lab=vfilt}
C {devices/iopin.sym} -400 -480 0 0 {name=p_atest lab=atest}
C {devices/iopin.sym} -400 -460 0 0 {name=p_sig lab=sig}
C {devices/iopin.sym} -400 -440 0 0 {name=p_ref lab=ref}
T {INVERTERS} 0 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l1 lab=test_en_b}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 lab=test_en}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l5 lab=test_en_b}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=test_en}
C {devices/lab_pin.sym} 120 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l9 lab=test_sel_b}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=test_sel}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=test_sel_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=test_sel}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
T {VREF SELECT} 500 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M5 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l17 lab=vref_off}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=test_en}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M6 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l21 lab=vref_off}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l22 lab=test_sel_b}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M7 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=vref_off}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=test_en}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=vref_stack}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M8 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l29 lab=vref_stack}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=test_sel_b}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M9 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l33 lab=vref_on}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l34 lab=vref_off}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l37 lab=vref_on}
C {devices/lab_pin.sym} 980 0 0 0 {name=l38 lab=vref_off}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l40 lab=vss}
T {VFILT SELECT} 1200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M11 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l41 lab=vfilt_off}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l42 lab=test_en}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M12 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l45 lab=vfilt_off}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l46 lab=test_sel}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M13 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l49 lab=vfilt_off}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l50 lab=test_en}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l51 lab=vfilt_stack}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M14 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l53 lab=vfilt_stack}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l54 lab=test_sel}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M15 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l57 lab=vfilt_on}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l58 lab=vfilt_off}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l61 lab=vfilt_on}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l62 lab=vfilt_off}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l64 lab=vss}
T {SWITCHES} 1900 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l65 lab=atest}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l66 lab=test_en}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l67 lab=ref}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l69 lab=atest}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l70 lab=test_en_b}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l71 lab=ref}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l73 lab=vref}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l74 lab=vref_on}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l75 lab=sig}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l77 lab=vref}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l78 lab=vref_off}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l79 lab=sig}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l81 lab=vfilt}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l82 lab=vfilt_on}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l83 lab=sig}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l84 lab=vss}
T {minimum size on the GOhm node} 2360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l85 lab=vfilt}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l86 lab=vfilt_off}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l87 lab=sig}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l88 lab=vdd}

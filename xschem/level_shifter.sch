v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
level_shifter.sch      VDDD to VDDA level shifter
============================================================} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -80 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VSSD}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSSA}
T {Input inverter on VDDD
----------------------------------------} -40 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 190 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 160 0 0 {name=l1 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 220 0 0 {name=l2 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} -20 190 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 190 0 0 {name=l4 sig_type=std_logic lab=VSSD}
T {minimum input load} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 190 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 160 0 0 {name=l5 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 280 220 0 0 {name=l6 sig_type=std_logic lab=INB}
C {lab_pin.sym} 240 190 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 280 190 0 0 {name=l8 sig_type=std_logic lab=VDDD}
T {2x n} 300 130 0 0 0.2 0.2 {}
T {Cross-coupled latch on VDDA
----------------------------------------} -40 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 510 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 480 0 0 {name=l9 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 540 0 0 {name=l10 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 510 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 510 0 0 {name=l12 sig_type=std_logic lab=VSSA}
T {wins over MP1 at VDDD 1.62 V, VDDA 1.98 V, ss, -40 C} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 510 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 480 0 0 {name=l13 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 540 0 0 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 240 510 0 0 {name=l15 sig_type=std_logic lab=INB}
C {lab_pin.sym} 280 510 0 0 {name=l16 sig_type=std_logic lab=VSSA}
T {as MN1} 300 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 510 0 0 {name=MP1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 480 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 540 0 0 {name=l18 sig_type=std_logic lab=QB}
C {lab_pin.sym} 500 510 0 0 {name=l19 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 510 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {weak load: W/L a sixth of MN1} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 510 0 0 {name=MP2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 480 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 540 0 0 {name=l22 sig_type=std_logic lab=Q}
C {lab_pin.sym} 760 510 0 0 {name=l23 sig_type=std_logic lab=QB}
C {lab_pin.sym} 800 510 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {as MP1} 820 450 0 0 0.2 0.2 {}
T {Output inverter on VDDA
----------------------------------------} -40 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 830 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 800 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 860 0 0 {name=l26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 830 0 0 {name=l27 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 830 0 0 {name=l28 sig_type=std_logic lab=VSSA}
T {keeps the load off the latch} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 830 0 0 {name=MPO L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 860 0 0 {name=l30 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 830 0 0 {name=l31 sig_type=std_logic lab=QB}
C {lab_pin.sym} 280 830 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {2x n} 300 770 0 0 0.2 0.2 {}

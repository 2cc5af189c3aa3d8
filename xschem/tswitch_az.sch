v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tswitch_az.sch         Auto-zero T-switch, charge-balanced on SUMD
============================================================} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=ENB}
C {ipin.sym} -300 -140 0 0 {name=p8 lab=OFF}
C {ipin.sym} -300 -120 0 0 {name=p9 lab=OFFB}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VREF}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p7 lab=VSS}
T {Series gates, B to the summing node: the B-side gate opens on EN, the A-side
gate and the clamp switch on OFF one break-before-make gap later
----------------------------------------} -40 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MN1 L=0.35 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 150 0 0 {name=l2 sig_type=std_logic lab=MID}
C {lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 20 120 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {R_on sets the auto-zero loop's pole; opens late} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 120 0 0 {name=MP1 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 90 0 0 {name=l5 sig_type=std_logic lab=MID}
C {lab_pin.sym} 280 150 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 240 120 0 0 {name=l7 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 280 120 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {2x n} 300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 120 0 0 {name=MN2 L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 90 0 0 {name=l9 sig_type=std_logic lab=MID}
C {lab_pin.sym} 540 150 0 0 {name=l10 sig_type=std_logic lab=B}
C {lab_pin.sym} 500 120 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 120 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {small: SUMD takes this gate's charge} 560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 120 0 0 {name=MP2 L=0.35 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 90 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 800 150 0 0 {name=l14 sig_type=std_logic lab=MID}
C {lab_pin.sym} 760 120 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 800 120 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {p/n 1.2: n and p charges cancel on SUMD} 820 60 0 0 0.2 0.2 {}
T {Middle node clamp to VREF when off
----------------------------------------} -40 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MN3 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l17 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 470 0 0 {name=l18 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -20 440 0 0 {name=l19 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 20 440 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {minimum lvt: only sinks gate-1 leakage} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 440 0 0 {name=MP3 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l21 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 280 470 0 0 {name=l22 sig_type=std_logic lab=MID}
C {lab_pin.sym} 240 440 0 0 {name=l23 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 280 440 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {2x n, minimum load on MID} 300 380 0 0 0.2 0.2 {}

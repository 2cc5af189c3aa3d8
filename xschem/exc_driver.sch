v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
exc_driver.sch         Excitation driver between VSS and VREF
============================================================} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=OUT}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=UP}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=UPB}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=DN}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VREF}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p7 lab=VSS}
T {Pass gate to VREF
----------------------------------------} -40 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MNH L=0.35 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 150 0 0 {name=l2 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=UP}
C {lab_pin.sym} 20 120 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {20 x 2 um lvt: 0.3 k, 70 pF in 0.2 us} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 120 0 0 {name=MPH L=0.35 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 90 0 0 {name=l5 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 280 150 0 0 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 120 0 0 {name=l7 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 280 120 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {2x n} 300 60 0 0 0.2 0.2 {}
T {Pull-down to VSS
----------------------------------------} -40 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNL L=0.15 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 470 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 440 0 0 {name=l11 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 440 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {10 x 2 um: 0.1 k with full gate drive} 40 380 0 0 0.2 0.2 {}

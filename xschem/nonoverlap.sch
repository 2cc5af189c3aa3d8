v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
nonoverlap.sch         Non-overlapping complementary switch drives
============================================================} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -80 0 0 {name=p2 lab=ON}
C {opin.sym} -300 -60 0 0 {name=p3 lab=ONB}
C {opin.sym} -300 -40 0 0 {name=p4 lab=OFF}
C {opin.sym} -300 -20 0 0 {name=p5 lab=OFFB}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p7 lab=VSS}
T {Input
----------------------------------------} -40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 210 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 180 0 0 {name=l1 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 240 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 210 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 210 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {minimum input load} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 210 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 180 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 240 0 0 {name=l6 sig_type=std_logic lab=INB}
C {lab_pin.sym} 240 210 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 280 210 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {2x n} 300 150 0 0 0.2 0.2 {}
T {On side, released by the off side
----------------------------------------} -40 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 530 0 0 {name=MNAON L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 500 0 0 {name=l9 sig_type=std_logic lab=SON}
C {lab_pin.sym} 20 560 0 0 {name=l10 sig_type=std_logic lab=SON_M}
C {lab_pin.sym} -20 530 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 530 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {2x: series stack of two} 40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 530 0 0 {name=MNBON L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l13 sig_type=std_logic lab=SON_M}
C {lab_pin.sym} 280 560 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 530 0 0 {name=l15 sig_type=std_logic lab=OFF_DONE}
C {lab_pin.sym} 280 530 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {2x: series stack of two} 300 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 530 0 0 {name=MPAON L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 500 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 560 0 0 {name=l18 sig_type=std_logic lab=SON}
C {lab_pin.sym} 500 530 0 0 {name=l19 sig_type=std_logic lab=IN}
C {lab_pin.sym} 540 530 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {NAND pull-up} 560 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 530 0 0 {name=MPBON L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 500 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 560 0 0 {name=l22 sig_type=std_logic lab=SON}
C {lab_pin.sym} 760 530 0 0 {name=l23 sig_type=std_logic lab=OFF_DONE}
C {lab_pin.sym} 800 530 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {NAND pull-up} 820 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 530 0 0 {name=MN1ON L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 500 0 0 {name=l25 sig_type=std_logic lab=XON}
C {lab_pin.sym} 1060 560 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 530 0 0 {name=l27 sig_type=std_logic lab=SON}
C {lab_pin.sym} 1060 530 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {feeds two drive chains} 1080 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 530 0 0 {name=MP1ON L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 500 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 560 0 0 {name=l30 sig_type=std_logic lab=XON}
C {lab_pin.sym} 1280 530 0 0 {name=l31 sig_type=std_logic lab=SON}
C {lab_pin.sym} 1320 530 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {2x n} 1340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 530 0 0 {name=MN2ON L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l33 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1580 560 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 530 0 0 {name=l35 sig_type=std_logic lab=XON}
C {lab_pin.sym} 1580 530 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {drive stage: 1 pF in about 1 ns} 1600 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 530 0 0 {name=MP2ON L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1840 500 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 560 0 0 {name=l38 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1800 530 0 0 {name=l39 sig_type=std_logic lab=XON}
C {lab_pin.sym} 1840 530 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {2x n} 1860 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 730 0 0 {name=MN3ON L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 700 0 0 {name=l41 sig_type=std_logic lab=YON}
C {lab_pin.sym} 20 760 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 730 0 0 {name=l43 sig_type=std_logic lab=XON}
C {lab_pin.sym} 20 730 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {one stage more for the true side} 40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 730 0 0 {name=MP3ON L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 760 0 0 {name=l46 sig_type=std_logic lab=YON}
C {lab_pin.sym} 240 730 0 0 {name=l47 sig_type=std_logic lab=XON}
C {lab_pin.sym} 280 730 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {2x n} 300 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 730 0 0 {name=MN4ON L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 700 0 0 {name=l49 sig_type=std_logic lab=ON}
C {lab_pin.sym} 540 760 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 730 0 0 {name=l51 sig_type=std_logic lab=YON}
C {lab_pin.sym} 540 730 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {drive stage: 1 pF in about 1 ns} 560 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 730 0 0 {name=MP4ON L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 700 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 760 0 0 {name=l54 sig_type=std_logic lab=ON}
C {lab_pin.sym} 760 730 0 0 {name=l55 sig_type=std_logic lab=YON}
C {lab_pin.sym} 800 730 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {2x n} 820 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 730 0 0 {name=MN5ON L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 700 0 0 {name=l57 sig_type=std_logic lab=RON}
C {lab_pin.sym} 1060 760 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 730 0 0 {name=l59 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1060 730 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {long n: trips only near VDD} 1080 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 730 0 0 {name=MP5ON L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 700 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 760 0 0 {name=l62 sig_type=std_logic lab=RON}
C {lab_pin.sym} 1280 730 0 0 {name=l63 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1320 730 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {wide p: high threshold} 1340 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 730 0 0 {name=MNCON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 700 0 0 {name=l65 sig_type=std_logic lab=CON}
C {lab_pin.sym} 1580 760 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 730 0 0 {name=l67 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1580 730 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1600 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 730 0 0 {name=MNDON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 700 0 0 {name=l69 sig_type=std_logic lab=CON}
C {lab_pin.sym} 1840 760 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 730 0 0 {name=l71 sig_type=std_logic lab=RON}
C {lab_pin.sym} 1840 730 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1860 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 930 0 0 {name=MPCON L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 900 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l74 sig_type=std_logic lab=CON_M}
C {lab_pin.sym} -20 930 0 0 {name=l75 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 930 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {series pull-up: rises only with both low} 40 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 930 0 0 {name=MPDON L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l77 sig_type=std_logic lab=CON_M}
C {lab_pin.sym} 280 960 0 0 {name=l78 sig_type=std_logic lab=CON}
C {lab_pin.sym} 240 930 0 0 {name=l79 sig_type=std_logic lab=RON}
C {lab_pin.sym} 280 930 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {series pull-up} 300 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 930 0 0 {name=MN6ON L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 900 0 0 {name=l81 sig_type=std_logic lab=DON}
C {lab_pin.sym} 540 960 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 930 0 0 {name=l83 sig_type=std_logic lab=CON}
C {lab_pin.sym} 540 930 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {long L: sets the gap} 560 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 930 0 0 {name=MP6ON L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 900 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 960 0 0 {name=l86 sig_type=std_logic lab=DON}
C {lab_pin.sym} 760 930 0 0 {name=l87 sig_type=std_logic lab=CON}
C {lab_pin.sym} 800 930 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {long L: sets the gap} 820 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 930 0 0 {name=MN7ON L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 900 0 0 {name=l89 sig_type=std_logic lab=ON_DONE}
C {lab_pin.sym} 1060 960 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 930 0 0 {name=l91 sig_type=std_logic lab=DON}
C {lab_pin.sym} 1060 930 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {long L: sets the gap} 1080 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 930 0 0 {name=MP7ON L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 900 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 960 0 0 {name=l94 sig_type=std_logic lab=ON_DONE}
C {lab_pin.sym} 1280 930 0 0 {name=l95 sig_type=std_logic lab=DON}
C {lab_pin.sym} 1320 930 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {long L: sets the gap} 1340 870 0 0 0.2 0.2 {}
T {Off side, released by the on side
----------------------------------------} -40 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MNAOFF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l97 sig_type=std_logic lab=SOFF}
C {lab_pin.sym} 20 1280 0 0 {name=l98 sig_type=std_logic lab=SOFF_M}
C {lab_pin.sym} -20 1250 0 0 {name=l99 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 1250 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {2x: series stack of two} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1250 0 0 {name=MNBOFF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1220 0 0 {name=l101 sig_type=std_logic lab=SOFF_M}
C {lab_pin.sym} 280 1280 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1250 0 0 {name=l103 sig_type=std_logic lab=ON_DONE}
C {lab_pin.sym} 280 1250 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {2x: series stack of two} 300 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 1250 0 0 {name=MPAOFF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 1220 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1280 0 0 {name=l106 sig_type=std_logic lab=SOFF}
C {lab_pin.sym} 500 1250 0 0 {name=l107 sig_type=std_logic lab=INB}
C {lab_pin.sym} 540 1250 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {NAND pull-up} 560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 1250 0 0 {name=MPBOFF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 1220 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1280 0 0 {name=l110 sig_type=std_logic lab=SOFF}
C {lab_pin.sym} 760 1250 0 0 {name=l111 sig_type=std_logic lab=ON_DONE}
C {lab_pin.sym} 800 1250 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {NAND pull-up} 820 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1250 0 0 {name=MN1OFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1220 0 0 {name=l113 sig_type=std_logic lab=XOFF}
C {lab_pin.sym} 1060 1280 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1250 0 0 {name=l115 sig_type=std_logic lab=SOFF}
C {lab_pin.sym} 1060 1250 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {feeds two drive chains} 1080 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 1250 0 0 {name=MP1OFF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 1220 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1280 0 0 {name=l118 sig_type=std_logic lab=XOFF}
C {lab_pin.sym} 1280 1250 0 0 {name=l119 sig_type=std_logic lab=SOFF}
C {lab_pin.sym} 1320 1250 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {2x n} 1340 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1250 0 0 {name=MN2OFF L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1220 0 0 {name=l121 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1580 1280 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1250 0 0 {name=l123 sig_type=std_logic lab=XOFF}
C {lab_pin.sym} 1580 1250 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {drive stage: 1 pF in about 1 ns} 1600 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 1250 0 0 {name=MP2OFF L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1840 1220 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1280 0 0 {name=l126 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1800 1250 0 0 {name=l127 sig_type=std_logic lab=XOFF}
C {lab_pin.sym} 1840 1250 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {2x n} 1860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=MN3OFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1420 0 0 {name=l129 sig_type=std_logic lab=YOFF}
C {lab_pin.sym} 20 1480 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1450 0 0 {name=l131 sig_type=std_logic lab=XOFF}
C {lab_pin.sym} 20 1450 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {one stage more for the true side} 40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 1450 0 0 {name=MP3OFF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 1420 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1480 0 0 {name=l134 sig_type=std_logic lab=YOFF}
C {lab_pin.sym} 240 1450 0 0 {name=l135 sig_type=std_logic lab=XOFF}
C {lab_pin.sym} 280 1450 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {2x n} 300 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1450 0 0 {name=MN4OFF L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1420 0 0 {name=l137 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 540 1480 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1450 0 0 {name=l139 sig_type=std_logic lab=YOFF}
C {lab_pin.sym} 540 1450 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {drive stage: 1 pF in about 1 ns} 560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 1450 0 0 {name=MP4OFF L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 1420 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1480 0 0 {name=l142 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 760 1450 0 0 {name=l143 sig_type=std_logic lab=YOFF}
C {lab_pin.sym} 800 1450 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {2x n} 820 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1450 0 0 {name=MN5OFF L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1420 0 0 {name=l145 sig_type=std_logic lab=ROFF}
C {lab_pin.sym} 1060 1480 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1450 0 0 {name=l147 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1060 1450 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {long n: trips only near VDD} 1080 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 1450 0 0 {name=MP5OFF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 1420 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1480 0 0 {name=l150 sig_type=std_logic lab=ROFF}
C {lab_pin.sym} 1280 1450 0 0 {name=l151 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1320 1450 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {wide p: high threshold} 1340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1450 0 0 {name=MNCOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1420 0 0 {name=l153 sig_type=std_logic lab=COFF}
C {lab_pin.sym} 1580 1480 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1450 0 0 {name=l155 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1580 1450 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1600 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1450 0 0 {name=MNDOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1420 0 0 {name=l157 sig_type=std_logic lab=COFF}
C {lab_pin.sym} 1840 1480 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 1450 0 0 {name=l159 sig_type=std_logic lab=ROFF}
C {lab_pin.sym} 1840 1450 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1650 0 0 {name=MPCOFF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1680 0 0 {name=l162 sig_type=std_logic lab=COFF_M}
C {lab_pin.sym} -20 1650 0 0 {name=l163 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 20 1650 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {series pull-up: rises only with both low} 40 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 1650 0 0 {name=MPDOFF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 1620 0 0 {name=l165 sig_type=std_logic lab=COFF_M}
C {lab_pin.sym} 280 1680 0 0 {name=l166 sig_type=std_logic lab=COFF}
C {lab_pin.sym} 240 1650 0 0 {name=l167 sig_type=std_logic lab=ROFF}
C {lab_pin.sym} 280 1650 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {series pull-up} 300 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1650 0 0 {name=MN6OFF L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1620 0 0 {name=l169 sig_type=std_logic lab=DOFF}
C {lab_pin.sym} 540 1680 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1650 0 0 {name=l171 sig_type=std_logic lab=COFF}
C {lab_pin.sym} 540 1650 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {long L: sets the gap} 560 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 1650 0 0 {name=MP6OFF L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 1620 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1680 0 0 {name=l174 sig_type=std_logic lab=DOFF}
C {lab_pin.sym} 760 1650 0 0 {name=l175 sig_type=std_logic lab=COFF}
C {lab_pin.sym} 800 1650 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {long L: sets the gap} 820 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1650 0 0 {name=MN7OFF L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1620 0 0 {name=l177 sig_type=std_logic lab=OFF_DONE}
C {lab_pin.sym} 1060 1680 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1650 0 0 {name=l179 sig_type=std_logic lab=DOFF}
C {lab_pin.sym} 1060 1650 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {long L: sets the gap} 1080 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 1650 0 0 {name=MP7OFF L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 1620 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1680 0 0 {name=l182 sig_type=std_logic lab=OFF_DONE}
C {lab_pin.sym} 1280 1650 0 0 {name=l183 sig_type=std_logic lab=DOFF}
C {lab_pin.sym} 1320 1650 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {long L: sets the gap} 1340 1590 0 0 0.2 0.2 {}

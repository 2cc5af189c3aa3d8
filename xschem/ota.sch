v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ota.sch                  Folded-cascode OTA, class-AB output
============================================================} 0 -260 0 0 0.4 0.4 {font=monospace}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=INP}
C {ipin.sym} 160 -120 0 0 {name=p2 lab=INN}
C {opin.sym} 320 -120 0 0 {name=p3 lab=OUT}
C {iopin.sym} 480 -120 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} 640 -120 0 0 {name=p5 lab=EN}
C {ipin.sym} 800 -120 0 0 {name=p6 lab=ENB}
C {iopin.sym} 960 -120 0 0 {name=p7 lab=VDDA}
C {iopin.sym} 1120 -120 0 0 {name=p8 lab=VSSA}
T {IBIAS is held by the diode MPB. The bias cell sinks about 1 uA from it.} 1400 -120 0 0 0.3 0.3 {}
T {Reference mirrors} 0 100 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 200 0 0 {name=MPB L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 170 0 0 {name=l1001 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 40 200 0 1 {name=l1002 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 230 0 0 {name=l1003 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 200 0 0 {name=l1004 sig_type=std_logic lab=VDDA}
T {reference diode, 1 uA, four 2 um fingers} 130 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MPN L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l1005 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 460 200 0 1 {name=l1006 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 500 230 0 0 {name=l1007 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 200 0 0 {name=l1008 sig_type=std_logic lab=VDDA}
T {1 uA into the NMOS reference} 550 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l1009 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 200 0 1 {name=l1010 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 230 0 0 {name=l1011 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 200 0 0 {name=l1012 sig_type=std_logic lab=VSSA}
T {NMOS reference diode, 1 uA} 970 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 200 0 0 {name=SWBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 170 0 0 {name=l1013 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 200 0 1 {name=l1014 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1340 230 0 0 {name=l1015 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1340 200 0 0 {name=l1016 sig_type=std_logic lab=VDDA}
T {holds the PMOS mirror off} 1390 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 400 0 0 {name=SWBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 370 0 0 {name=l1017 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 40 400 0 1 {name=l1018 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 430 0 0 {name=l1019 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 80 400 0 0 {name=l1020 sig_type=std_logic lab=VSSA}
T {holds the NMOS mirror off} 130 390 0 0 0.2 0.2 {}
T {Bias filters} 0 760 0 0 0.5 0.5 {}
T {The fold sources and the tail see the reference only below about 25 kHz, where the loop removes it.} 2000 780 0 0 0.25 0.25 {}
T {VBPS and VBNT have no off switch of their own: a leaking switch would offset them through 2 Mohm.} 2000 810 0 0 0.25 0.25 {}
T {They follow IBIAS and VBN within about 50 us when EN falls.} 2000 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 60 860 0 0 {name=RFS W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 830 0 0 {name=l1021 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 60 890 0 0 {name=l1022 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 40 860 0 1 {name=l1023 sig_type=std_logic lab=VSSA}
T {2 Mohm, pole near 23 kHz with CFS and the source gates} 130 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 860 0 0 {name=CFS model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 830 0 0 {name=l1024 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 890 0 0 {name=l1025 sig_type=std_logic lab=VBPS}
T {2.5 pF unit} 550 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 860 0 0 {name=RFT W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 830 0 0 {name=l1026 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 900 890 0 0 {name=l1027 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 880 860 0 1 {name=l1028 sig_type=std_logic lab=VSSA}
T {2 Mohm, pole near 27 kHz with CFT and the tail gate} 970 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 860 0 0 {name=CFT model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l1029 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1320 890 0 0 {name=l1030 sig_type=std_logic lab=VSSA}
T {2.5 pF unit} 1390 850 0 0 0.2 0.2 {}
T {Cascode bias} 0 1220 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1320 0 0 {name=MPCS L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1290 0 0 {name=l1031 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 40 1320 0 1 {name=l1032 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 80 1350 0 0 {name=l1033 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 80 1320 0 0 {name=l1034 sig_type=std_logic lab=VDDA}
T {0.5 uA source} 130 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1320 0 0 {name=MNCB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1290 0 0 {name=l1035 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 460 1320 0 1 {name=l1036 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 500 1350 0 0 {name=l1037 sig_type=std_logic lab=XN}
C {lab_pin.sym} 500 1320 0 0 {name=l1038 sig_type=std_logic lab=VSSA}
T {self-cascode top, density of MNCL} 550 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1320 0 0 {name=MNCA L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1290 0 0 {name=l1039 sig_type=std_logic lab=XN}
C {lab_pin.sym} 880 1320 0 1 {name=l1040 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920 1350 0 0 {name=l1041 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 1320 0 0 {name=l1042 sig_type=std_logic lab=VSSA}
T {self-cascode bottom sets mirror Vds} 970 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1320 0 0 {name=MNCS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1290 0 0 {name=l1043 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1300 1320 0 1 {name=l1044 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1340 1350 0 0 {name=l1045 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1340 1320 0 0 {name=l1046 sig_type=std_logic lab=VSSA}
T {0.5 uA sink} 1390 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1520 0 0 {name=MPCB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1490 0 0 {name=l1047 sig_type=std_logic lab=XP}
C {lab_pin.sym} 40 1520 0 1 {name=l1048 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 80 1550 0 0 {name=l1049 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 80 1520 0 0 {name=l1050 sig_type=std_logic lab=VDDA}
T {self-cascode top, density of MPCL} 130 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1520 0 0 {name=MPCA L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1490 0 0 {name=l1051 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 460 1520 0 1 {name=l1052 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 500 1550 0 0 {name=l1053 sig_type=std_logic lab=XP}
C {lab_pin.sym} 500 1520 0 0 {name=l1054 sig_type=std_logic lab=VDDA}
T {self-cascode bottom sets source Vsd} 550 1510 0 0 0.2 0.2 {}
T {Input pair and tail} 0 1880 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1980 0 0 {name=MNT L=4 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1950 0 0 {name=l1055 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 40 1980 0 1 {name=l1056 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 80 2010 0 0 {name=l1057 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 80 1980 0 0 {name=l1058 sig_type=std_logic lab=VSSA}
T {10 uA tail, ten reference units} 130 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1980 0 0 {name=MN1 L=2 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1950 0 0 {name=l1059 sig_type=std_logic lab=FOLDL}
C {lab_pin.sym} 460 1980 0 1 {name=l1060 sig_type=std_logic lab=INN}
C {lab_pin.sym} 500 2010 0 0 {name=l1061 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 1980 0 0 {name=l1062 sig_type=std_logic lab=VSSA}
T {lvt for low flicker, 240 um2, weak inversion at 5 uA} 550 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1980 0 0 {name=MN2 L=2 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1950 0 0 {name=l1063 sig_type=std_logic lab=FOLDR}
C {lab_pin.sym} 880 1980 0 1 {name=l1064 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 2010 0 0 {name=l1065 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 1980 0 0 {name=l1066 sig_type=std_logic lab=VSSA}
T {lvt for low flicker, 240 um2, weak inversion at 5 uA} 970 1970 0 0 0.2 0.2 {}
T {Folded cascode} 0 2340 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2440 0 0 {name=MPSL L=2 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2410 0 0 {name=l1067 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 40 2440 0 1 {name=l1068 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 80 2470 0 0 {name=l1069 sig_type=std_logic lab=FOLDL}
C {lab_pin.sym} 80 2440 0 0 {name=l1070 sig_type=std_logic lab=VDDA}
T {6 uA, twenty-four fingers of MPB, Vdsat near 0.1 V for headroom} 130 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2440 0 0 {name=MPSR L=2 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2410 0 0 {name=l1071 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 460 2440 0 1 {name=l1072 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 500 2470 0 0 {name=l1073 sig_type=std_logic lab=FOLDR}
C {lab_pin.sym} 500 2440 0 0 {name=l1074 sig_type=std_logic lab=VDDA}
T {6 uA, twenty-four fingers of MPB, Vdsat near 0.1 V for headroom} 550 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2440 0 0 {name=MPCL L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2410 0 0 {name=l1075 sig_type=std_logic lab=FOLDL}
C {lab_pin.sym} 880 2440 0 1 {name=l1076 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 2470 0 0 {name=l1077 sig_type=std_logic lab=MIRGL}
C {lab_pin.sym} 920 2440 0 0 {name=l1078 sig_type=std_logic lab=VDDA}
T {cascode, 1 uA} 970 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2440 0 0 {name=MPCR L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 2410 0 0 {name=l1079 sig_type=std_logic lab=FOLDR}
C {lab_pin.sym} 1300 2440 0 1 {name=l1080 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1340 2470 0 0 {name=l1081 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1340 2440 0 0 {name=l1082 sig_type=std_logic lab=VDDA}
T {cascode, 1 uA} 1390 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2640 0 0 {name=MNCL L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2610 0 0 {name=l1083 sig_type=std_logic lab=MIRGL}
C {lab_pin.sym} 40 2640 0 1 {name=l1084 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 80 2670 0 0 {name=l1085 sig_type=std_logic lab=MIRSL}
C {lab_pin.sym} 80 2640 0 0 {name=l1086 sig_type=std_logic lab=VSSA}
T {cascode, 1 uA} 130 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2640 0 0 {name=MNCR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2610 0 0 {name=l1087 sig_type=std_logic lab=GN}
C {lab_pin.sym} 460 2640 0 1 {name=l1088 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 500 2670 0 0 {name=l1089 sig_type=std_logic lab=MIRSR}
C {lab_pin.sym} 500 2640 0 0 {name=l1090 sig_type=std_logic lab=VSSA}
T {cascode, 1 uA} 550 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2640 0 0 {name=MNML L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2610 0 0 {name=l1091 sig_type=std_logic lab=MIRSL}
C {lab_pin.sym} 880 2640 0 1 {name=l1092 sig_type=std_logic lab=MIRGL}
C {lab_pin.sym} 920 2670 0 0 {name=l1093 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 2640 0 0 {name=l1094 sig_type=std_logic lab=VSSA}
T {mirror, long and narrow so its noise current stays low, Vdsat near 0.2 V} 970 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2640 0 0 {name=MNMR L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 2610 0 0 {name=l1095 sig_type=std_logic lab=MIRSR}
C {lab_pin.sym} 1300 2640 0 1 {name=l1096 sig_type=std_logic lab=MIRGL}
C {lab_pin.sym} 1340 2670 0 0 {name=l1097 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1340 2640 0 0 {name=l1098 sig_type=std_logic lab=VSSA}
T {mirror, long and narrow so its noise current stays low, Vdsat near 0.2 V} 1390 2630 0 0 0.2 0.2 {}
T {Class-AB control} 0 3000 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 3100 0 0 {name=MPFR L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 3070 0 0 {name=l1099 sig_type=std_logic lab=GP}
C {lab_pin.sym} 40 3100 0 1 {name=l1100 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 80 3130 0 0 {name=l1101 sig_type=std_logic lab=GN}
C {lab_pin.sym} 80 3100 0 0 {name=l1102 sig_type=std_logic lab=GP}
T {floating source, own well, deep weak inversion} 130 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 3100 0 0 {name=MNFR L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 3070 0 0 {name=l1103 sig_type=std_logic lab=GP}
C {lab_pin.sym} 460 3100 0 1 {name=l1104 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 500 3130 0 0 {name=l1105 sig_type=std_logic lab=GN}
C {lab_pin.sym} 500 3100 0 0 {name=l1106 sig_type=std_logic lab=VSSA}
T {floating source, weak inversion} 550 3090 0 0 0.2 0.2 {}
T {Translinear bias} 0 3460 0 0 0.5 0.5 {}
T {CTP and CTN keep the noise of the 0.5 uA replica currents out of the output quiescent current.} 2000 3480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 3560 0 0 {name=MPD1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 3530 0 0 {name=l1107 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 40 3560 0 1 {name=l1108 sig_type=std_logic lab=TLP}
C {lab_pin.sym} 80 3590 0 0 {name=l1109 sig_type=std_logic lab=TLP}
C {lab_pin.sym} 80 3560 0 0 {name=l1110 sig_type=std_logic lab=VDDA}
T {one sixth of MPO} 130 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 3560 0 0 {name=MPD2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 3530 0 0 {name=l1111 sig_type=std_logic lab=TLP}
C {lab_pin.sym} 460 3560 0 1 {name=l1112 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 500 3590 0 0 {name=l1113 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 500 3560 0 0 {name=l1114 sig_type=std_logic lab=TLP}
T {copy of MPFR in its own well} 550 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3560 0 0 {name=MNTS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3530 0 0 {name=l1115 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 880 3560 0 1 {name=l1116 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 3590 0 0 {name=l1117 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 3560 0 0 {name=l1118 sig_type=std_logic lab=VSSA}
T {0.5 uA sink} 970 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 3560 0 0 {name=MPTS L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 3530 0 0 {name=l1119 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 3560 0 1 {name=l1120 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 1340 3590 0 0 {name=l1121 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 1340 3560 0 0 {name=l1122 sig_type=std_logic lab=VDDA}
T {0.5 uA source} 1390 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 3760 0 0 {name=MND2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 3730 0 0 {name=l1123 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 40 3760 0 1 {name=l1124 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 80 3790 0 0 {name=l1125 sig_type=std_logic lab=TLN}
C {lab_pin.sym} 80 3760 0 0 {name=l1126 sig_type=std_logic lab=VSSA}
T {copy of MNFR} 130 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 3760 0 0 {name=MND1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 3730 0 0 {name=l1127 sig_type=std_logic lab=TLN}
C {lab_pin.sym} 460 3760 0 1 {name=l1128 sig_type=std_logic lab=TLN}
C {lab_pin.sym} 500 3790 0 0 {name=l1129 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 500 3760 0 0 {name=l1130 sig_type=std_logic lab=VSSA}
T {one sixth of MNO} 550 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3760 0 0 {name=CTP model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 3730 0 0 {name=l1131 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 3790 0 0 {name=l1132 sig_type=std_logic lab=VBPF}
T {2.5 pF unit} 970 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 3760 0 0 {name=CTN model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 3730 0 0 {name=l1133 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 1320 3790 0 0 {name=l1134 sig_type=std_logic lab=VSSA}
T {2.5 pF unit} 1390 3750 0 0 0.2 0.2 {}
T {Output stage} 0 4120 0 0 0.5 0.5 {}
T {CO1 to CO6 put 15 pF on OUT. Above the loop crossover the output stage} 2000 4140 0 0 0.25 0.25 {}
T {looks like a diode into OUT, so this capacitance sets its noise.} 2000 4170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 4220 0 0 {name=MPS L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 4190 0 0 {name=l1135 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 40 4220 0 1 {name=l1136 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 4250 0 0 {name=l1137 sig_type=std_logic lab=SRCP}
C {lab_pin.sym} 80 4220 0 0 {name=l1138 sig_type=std_logic lab=VDDA}
T {cuts the lvt output path, L=0.5 for low leakage at 85 C} 130 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 4220 0 0 {name=MPO L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 4190 0 0 {name=l1139 sig_type=std_logic lab=SRCP}
C {lab_pin.sym} 460 4220 0 1 {name=l1140 sig_type=std_logic lab=GP}
C {lab_pin.sym} 500 4250 0 0 {name=l1141 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 4220 0 0 {name=l1142 sig_type=std_logic lab=VDDA}
T {six times MPD1, about 3.8 uA with DIBL} 550 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 4220 0 0 {name=MNO L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 4190 0 0 {name=l1143 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 4220 0 1 {name=l1144 sig_type=std_logic lab=GN}
C {lab_pin.sym} 920 4250 0 0 {name=l1145 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 4220 0 0 {name=l1146 sig_type=std_logic lab=VSSA}
T {six times MND1, about 3.8 uA with DIBL} 970 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 4220 0 0 {name=SWO L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 4190 0 0 {name=l1147 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1300 4220 0 1 {name=l1148 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1340 4250 0 0 {name=l1149 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1340 4220 0 0 {name=l1150 sig_type=std_logic lab=VSSA}
T {pulls OUT to VSSA when off} 1390 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 4420 0 0 {name=SWG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 4390 0 0 {name=l1151 sig_type=std_logic lab=GN}
C {lab_pin.sym} 40 4420 0 1 {name=l1152 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 4450 0 0 {name=l1153 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 80 4420 0 0 {name=l1154 sig_type=std_logic lab=VSSA}
T {holds MNO off} 130 4410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 4420 0 0 {name=CO1 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 4390 0 0 {name=l1155 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 480 4450 0 0 {name=l1156 sig_type=std_logic lab=VSSA}
T {2.5 pF unit} 550 4410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 4420 0 0 {name=CO2 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 4390 0 0 {name=l1157 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 900 4450 0 0 {name=l1158 sig_type=std_logic lab=VSSA}
T {2.5 pF unit} 970 4410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 4420 0 0 {name=CO3 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 4390 0 0 {name=l1159 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1320 4450 0 0 {name=l1160 sig_type=std_logic lab=VSSA}
T {2.5 pF unit} 1390 4410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 4620 0 0 {name=CO4 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 4590 0 0 {name=l1161 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 60 4650 0 0 {name=l1162 sig_type=std_logic lab=VSSA}
T {2.5 pF unit} 130 4610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 4620 0 0 {name=CO5 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 4590 0 0 {name=l1163 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 480 4650 0 0 {name=l1164 sig_type=std_logic lab=VSSA}
T {2.5 pF unit} 550 4610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 4620 0 0 {name=CO6 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 4590 0 0 {name=l1165 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 900 4650 0 0 {name=l1166 sig_type=std_logic lab=VSSA}
T {2.5 pF unit} 970 4610 0 0 0.2 0.2 {}
T {Miller compensation} 0 4980 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 60 5080 0 0 {name=RZP W=1 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 5050 0 0 {name=l1167 sig_type=std_logic lab=GP}
C {lab_pin.sym} 60 5110 0 0 {name=l1168 sig_type=std_logic lab=CCP}
C {lab_pin.sym} 40 5080 0 1 {name=l1169 sig_type=std_logic lab=VSSA}
T {nulling resistor, about 28 kohm} 130 5070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 5080 0 0 {name=RZN W=1 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 5050 0 0 {name=l1170 sig_type=std_logic lab=GN}
C {lab_pin.sym} 480 5110 0 0 {name=l1171 sig_type=std_logic lab=CCN}
C {lab_pin.sym} 460 5080 0 1 {name=l1172 sig_type=std_logic lab=VSSA}
T {nulling resistor, about 28 kohm} 550 5070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 5080 0 0 {name=CP1 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 5050 0 0 {name=l1173 sig_type=std_logic lab=CCP}
C {lab_pin.sym} 900 5110 0 0 {name=l1174 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 970 5070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 5080 0 0 {name=CP2 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 5050 0 0 {name=l1175 sig_type=std_logic lab=CCP}
C {lab_pin.sym} 1320 5110 0 0 {name=l1176 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 1390 5070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 5280 0 0 {name=CP3 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 5250 0 0 {name=l1177 sig_type=std_logic lab=CCP}
C {lab_pin.sym} 60 5310 0 0 {name=l1178 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 130 5270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 5280 0 0 {name=CP4 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 5250 0 0 {name=l1179 sig_type=std_logic lab=CCP}
C {lab_pin.sym} 480 5310 0 0 {name=l1180 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 550 5270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 5280 0 0 {name=CP5 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 5250 0 0 {name=l1181 sig_type=std_logic lab=CCP}
C {lab_pin.sym} 900 5310 0 0 {name=l1182 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 970 5270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 5280 0 0 {name=CP6 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 5250 0 0 {name=l1183 sig_type=std_logic lab=CCP}
C {lab_pin.sym} 1320 5310 0 0 {name=l1184 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 1390 5270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 5480 0 0 {name=CP7 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 5450 0 0 {name=l1185 sig_type=std_logic lab=CCP}
C {lab_pin.sym} 60 5510 0 0 {name=l1186 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 130 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 5480 0 0 {name=CN1 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 5450 0 0 {name=l1187 sig_type=std_logic lab=CCN}
C {lab_pin.sym} 480 5510 0 0 {name=l1188 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 550 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 5480 0 0 {name=CN2 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 5450 0 0 {name=l1189 sig_type=std_logic lab=CCN}
C {lab_pin.sym} 900 5510 0 0 {name=l1190 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 970 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 5480 0 0 {name=CN3 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 5450 0 0 {name=l1191 sig_type=std_logic lab=CCN}
C {lab_pin.sym} 1320 5510 0 0 {name=l1192 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 1390 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 5680 0 0 {name=CN4 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 5650 0 0 {name=l1193 sig_type=std_logic lab=CCN}
C {lab_pin.sym} 60 5710 0 0 {name=l1194 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 130 5670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 5680 0 0 {name=CN5 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 5650 0 0 {name=l1195 sig_type=std_logic lab=CCN}
C {lab_pin.sym} 480 5710 0 0 {name=l1196 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 550 5670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 5680 0 0 {name=CN6 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 5650 0 0 {name=l1197 sig_type=std_logic lab=CCN}
C {lab_pin.sym} 900 5710 0 0 {name=l1198 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 970 5670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 5680 0 0 {name=CN7 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 5650 0 0 {name=l1199 sig_type=std_logic lab=CCN}
C {lab_pin.sym} 1320 5710 0 0 {name=l1200 sig_type=std_logic lab=OUT}
T {2.5 pF unit} 1390 5670 0 0 0.2 0.2 {}

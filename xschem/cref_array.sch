v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cref_array.sch         Binary reference capacitor array and REXC drive
============================================================} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=RSNS}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=DN0}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=UP0}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=UP0B}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=DN1}
C {ipin.sym} -300 0 0 0 {name=p6 lab=UP1}
C {ipin.sym} -300 20 0 0 {name=p7 lab=UP1B}
C {ipin.sym} -300 40 0 0 {name=p8 lab=DN2}
C {ipin.sym} -300 60 0 0 {name=p9 lab=UP2}
C {ipin.sym} -300 80 0 0 {name=p10 lab=UP2B}
C {ipin.sym} -300 100 0 0 {name=p11 lab=DN3}
C {ipin.sym} -300 120 0 0 {name=p12 lab=UP3}
C {ipin.sym} -300 140 0 0 {name=p13 lab=UP3B}
C {ipin.sym} -300 160 0 0 {name=p14 lab=DN4}
C {ipin.sym} -300 180 0 0 {name=p15 lab=UP4}
C {ipin.sym} -300 200 0 0 {name=p16 lab=UP4B}
C {iopin.sym} -300 220 0 0 {name=p17 lab=VREF}
C {iopin.sym} -300 240 0 0 {name=p18 lab=VDD}
C {iopin.sym} -300 260 0 0 {name=p19 lab=VSS}
T {Group 0, 1 x 0.25 pF
----------------------------------------} -40 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=C0 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=l1 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 0 150 0 0 {name=l2 sig_type=std_logic lab=BOT0}
T {0.25 pF unit, 11.03 um square} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MD0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l3 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 20 350 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 320 0 0 {name=l5 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 20 320 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {0.5 um per unit: tau near 2 ns to VSS} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 320 0 0 {name=MN0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l7 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 280 350 0 0 {name=l8 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 240 320 0 0 {name=l9 sig_type=std_logic lab=UP0}
C {lab_pin.sym} 280 320 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {0.25 um per unit: tau near 11 ns at slow_cold} 300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 320 0 0 {name=MP0 L=0.35 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l11 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 540 350 0 0 {name=l12 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 500 320 0 0 {name=l13 sig_type=std_logic lab=UP0B}
C {lab_pin.sym} 540 320 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {2x n} 560 260 0 0 0.2 0.2 {}
T {Group 1, 2 x 0.25 pF
----------------------------------------} -40 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=C1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l15 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 0 670 0 0 {name=l16 sig_type=std_logic lab=BOT1}
T {0.25 pF unit, 11.03 um square} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 640 0 0 {name=C2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 610 0 0 {name=l17 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 260 670 0 0 {name=l18 sig_type=std_logic lab=BOT1}
T {0.25 pF unit, 11.03 um square} 300 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MD1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l19 sig_type=std_logic lab=BOT1}
C {lab_pin.sym} 20 870 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 840 0 0 {name=l21 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 20 840 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {0.5 um per unit: tau near 2 ns to VSS} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 840 0 0 {name=MN1 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 810 0 0 {name=l23 sig_type=std_logic lab=BOT1}
C {lab_pin.sym} 280 870 0 0 {name=l24 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 240 840 0 0 {name=l25 sig_type=std_logic lab=UP1}
C {lab_pin.sym} 280 840 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {0.25 um per unit: tau near 11 ns at slow_cold} 300 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 840 0 0 {name=MP1 L=0.35 W=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 810 0 0 {name=l27 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 540 870 0 0 {name=l28 sig_type=std_logic lab=BOT1}
C {lab_pin.sym} 500 840 0 0 {name=l29 sig_type=std_logic lab=UP1B}
C {lab_pin.sym} 540 840 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {2x n} 560 780 0 0 0.2 0.2 {}
T {Group 2, 4 x 0.25 pF
----------------------------------------} -40 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1160 0 0 {name=C3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1130 0 0 {name=l31 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 0 1190 0 0 {name=l32 sig_type=std_logic lab=BOT2}
T {0.25 pF unit, 11.03 um square} 40 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1160 0 0 {name=C4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1130 0 0 {name=l33 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 260 1190 0 0 {name=l34 sig_type=std_logic lab=BOT2}
T {0.25 pF unit, 11.03 um square} 300 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1160 0 0 {name=C5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1130 0 0 {name=l35 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 520 1190 0 0 {name=l36 sig_type=std_logic lab=BOT2}
T {0.25 pF unit, 11.03 um square} 560 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1160 0 0 {name=C6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 1130 0 0 {name=l37 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 780 1190 0 0 {name=l38 sig_type=std_logic lab=BOT2}
T {0.25 pF unit, 11.03 um square} 820 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MD2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l39 sig_type=std_logic lab=BOT2}
C {lab_pin.sym} 20 1390 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1360 0 0 {name=l41 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 20 1360 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {0.5 um per unit: tau near 2 ns to VSS} 40 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1360 0 0 {name=MN2 L=0.35 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1330 0 0 {name=l43 sig_type=std_logic lab=BOT2}
C {lab_pin.sym} 280 1390 0 0 {name=l44 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 240 1360 0 0 {name=l45 sig_type=std_logic lab=UP2}
C {lab_pin.sym} 280 1360 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {0.25 um per unit: tau near 11 ns at slow_cold} 300 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1360 0 0 {name=MP2 L=0.35 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1330 0 0 {name=l47 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 540 1390 0 0 {name=l48 sig_type=std_logic lab=BOT2}
C {lab_pin.sym} 500 1360 0 0 {name=l49 sig_type=std_logic lab=UP2B}
C {lab_pin.sym} 540 1360 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {2x n} 560 1300 0 0 0.2 0.2 {}
T {Group 3, 8 x 0.25 pF
----------------------------------------} -40 1570 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1680 0 0 {name=C7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1650 0 0 {name=l51 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 0 1710 0 0 {name=l52 sig_type=std_logic lab=BOT3}
T {0.25 pF unit, 11.03 um square} 40 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1680 0 0 {name=C8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1650 0 0 {name=l53 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 260 1710 0 0 {name=l54 sig_type=std_logic lab=BOT3}
T {0.25 pF unit, 11.03 um square} 300 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1680 0 0 {name=C9 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1650 0 0 {name=l55 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 520 1710 0 0 {name=l56 sig_type=std_logic lab=BOT3}
T {0.25 pF unit, 11.03 um square} 560 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1680 0 0 {name=C10 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 1650 0 0 {name=l57 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 780 1710 0 0 {name=l58 sig_type=std_logic lab=BOT3}
T {0.25 pF unit, 11.03 um square} 820 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1680 0 0 {name=C11 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1650 0 0 {name=l59 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 1040 1710 0 0 {name=l60 sig_type=std_logic lab=BOT3}
T {0.25 pF unit, 11.03 um square} 1080 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1680 0 0 {name=C12 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 1650 0 0 {name=l61 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 1300 1710 0 0 {name=l62 sig_type=std_logic lab=BOT3}
T {0.25 pF unit, 11.03 um square} 1340 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1680 0 0 {name=C13 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1650 0 0 {name=l63 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 1560 1710 0 0 {name=l64 sig_type=std_logic lab=BOT3}
T {0.25 pF unit, 11.03 um square} 1600 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1880 0 0 {name=C14 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 1850 0 0 {name=l65 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 1820 1910 0 0 {name=l66 sig_type=std_logic lab=BOT3}
T {0.25 pF unit, 11.03 um square} 1860 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MD3 L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l67 sig_type=std_logic lab=BOT3}
C {lab_pin.sym} 20 2110 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2080 0 0 {name=l69 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 20 2080 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {0.5 um per unit: tau near 2 ns to VSS} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2080 0 0 {name=MN3 L=0.35 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2050 0 0 {name=l71 sig_type=std_logic lab=BOT3}
C {lab_pin.sym} 280 2110 0 0 {name=l72 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 240 2080 0 0 {name=l73 sig_type=std_logic lab=UP3}
C {lab_pin.sym} 280 2080 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {0.25 um per unit: tau near 11 ns at slow_cold} 300 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2080 0 0 {name=MP3 L=0.35 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2050 0 0 {name=l75 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 540 2110 0 0 {name=l76 sig_type=std_logic lab=BOT3}
C {lab_pin.sym} 500 2080 0 0 {name=l77 sig_type=std_logic lab=UP3B}
C {lab_pin.sym} 540 2080 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {2x n} 560 2020 0 0 0.2 0.2 {}
T {Group 4, 16 x 0.25 pF
----------------------------------------} -40 2290 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=C15 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l79 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 0 2430 0 0 {name=l80 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2400 0 0 {name=C16 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 2370 0 0 {name=l81 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 260 2430 0 0 {name=l82 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 300 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2400 0 0 {name=C17 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l83 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 520 2430 0 0 {name=l84 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 560 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2400 0 0 {name=C18 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 2370 0 0 {name=l85 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 780 2430 0 0 {name=l86 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 820 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2400 0 0 {name=C19 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 0 {name=l87 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 1040 2430 0 0 {name=l88 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 1080 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2400 0 0 {name=C20 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 0 {name=l89 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 1300 2430 0 0 {name=l90 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 1340 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2400 0 0 {name=C21 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 2370 0 0 {name=l91 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 1560 2430 0 0 {name=l92 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 1600 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 2600 0 0 {name=C22 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l93 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 1820 2630 0 0 {name=l94 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 1860 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=C23 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l95 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 0 2630 0 0 {name=l96 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 40 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2600 0 0 {name=C24 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 2570 0 0 {name=l97 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 260 2630 0 0 {name=l98 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 300 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2600 0 0 {name=C25 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 2570 0 0 {name=l99 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 520 2630 0 0 {name=l100 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 560 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2600 0 0 {name=C26 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 2570 0 0 {name=l101 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 780 2630 0 0 {name=l102 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 820 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2600 0 0 {name=C27 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 2570 0 0 {name=l103 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 1040 2630 0 0 {name=l104 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 1080 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2600 0 0 {name=C28 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 0 {name=l105 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 1300 2630 0 0 {name=l106 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 1340 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2600 0 0 {name=C29 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 2570 0 0 {name=l107 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 1560 2630 0 0 {name=l108 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 1600 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 2800 0 0 {name=C30 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 0 {name=l109 sig_type=std_logic lab=RSNS}
C {lab_pin.sym} 1820 2830 0 0 {name=l110 sig_type=std_logic lab=BOT4}
T {0.25 pF unit, 11.03 um square} 1860 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MD4 L=0.15 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l111 sig_type=std_logic lab=BOT4}
C {lab_pin.sym} 20 3030 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 3000 0 0 {name=l113 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 20 3000 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {0.5 um per unit: tau near 2 ns to VSS} 40 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 3000 0 0 {name=MN4 L=0.35 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2970 0 0 {name=l115 sig_type=std_logic lab=BOT4}
C {lab_pin.sym} 280 3030 0 0 {name=l116 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 240 3000 0 0 {name=l117 sig_type=std_logic lab=UP4}
C {lab_pin.sym} 280 3000 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {0.25 um per unit: tau near 11 ns at slow_cold} 300 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3000 0 0 {name=MP4 L=0.35 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2970 0 0 {name=l119 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 540 3030 0 0 {name=l120 sig_type=std_logic lab=BOT4}
C {lab_pin.sym} 500 3000 0 0 {name=l121 sig_type=std_logic lab=UP4B}
C {lab_pin.sym} 540 3000 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {2x n} 560 2940 0 0 0.2 0.2 {}

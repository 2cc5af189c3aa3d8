v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cv_core.sch            C-V converter core, drawn block
============================================================} -400 -900 0 0 0.4 0.4 {font=monospace}
C {iopin.sym} -400 -760 0 0 {name=p1 lab=SUM}
C {opin.sym} -400 -740 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -700 0 0 {name=p4 lab=END}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=ENDB}
C {ipin.sym} -400 -660 0 0 {name=p6 lab=RSTD}
C {ipin.sym} -400 -640 0 0 {name=p7 lab=RSTDB}
C {ipin.sym} -400 -620 0 0 {name=p8 lab=CF1D}
C {ipin.sym} -400 -600 0 0 {name=p9 lab=CF1DB}
C {ipin.sym} -400 -580 0 0 {name=p10 lab=CF2D}
C {ipin.sym} -400 -560 0 0 {name=p11 lab=CF2DB}
C {ipin.sym} -400 -540 0 0 {name=p12 lab=CF3D}
C {ipin.sym} -400 -520 0 0 {name=p13 lab=CF3DB}
C {iopin.sym} -400 -500 0 0 {name=p14 lab=VREF}
C {iopin.sym} -400 -480 0 0 {name=p15 lab=VDDA}
C {iopin.sym} -400 -460 0 0 {name=p16 lab=VSSA}
T {Charge amplifier: Cf and the reset T-switch from SUM to OUT} -160 -660 0 0 0.3 0.3 {}
C {tswitch.sym} 0 -520 0 1 {name=xrst}
C {cf_array.sym} 0 -300 0 0 {name=xcf}
C {ota.sym} 0 0 0 0 {name=xota}
N -200 -520 -80 -520 {lab=SUM}
N -200 -520 -200 -300 {lab=SUM}
N -200 -300 -100 -300 {lab=SUM}
N -200 -300 -200 30 {lab=SUM}
N -200 30 -80 30 {lab=SUM}
N -300 30 -200 30 {lab=SUM}
N 80 -520 200 -520 {lab=OUT}
N 200 -520 200 -300 {lab=OUT}
N 100 -300 200 -300 {lab=OUT}
N 200 -300 200 0 {lab=OUT}
N 80 0 200 0 {lab=OUT}
N 200 0 300 0 {lab=OUT}
C {lab_pin.sym} -300 30 0 0 {name=l1 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 300 0 0 1 {name=l2 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -80 -30 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -20 -80 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -40 80 0 0 {name=l5 sig_type=std_logic lab=END}
C {lab_pin.sym} -20 80 0 0 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 0 80 0 0 {name=l7 sig_type=std_logic lab=ENDB}
C {lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -60 -220 0 0 {name=l9 sig_type=std_logic lab=CF1D}
C {lab_pin.sym} -40 -220 0 0 {name=l10 sig_type=std_logic lab=CF1DB}
C {lab_pin.sym} -20 -220 0 0 {name=l11 sig_type=std_logic lab=CF2D}
C {lab_pin.sym} 0 -220 0 0 {name=l12 sig_type=std_logic lab=CF2DB}
C {lab_pin.sym} 20 -220 0 1 {name=l13 sig_type=std_logic lab=CF3D}
C {lab_pin.sym} 40 -220 0 1 {name=l14 sig_type=std_logic lab=CF3DB}
C {lab_pin.sym} -40 -380 0 0 {name=l15 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 -380 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 40 -380 0 1 {name=l17 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 40 -580 0 1 {name=l18 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 20 -580 0 0 {name=l19 sig_type=std_logic lab=RSTDB}
C {lab_pin.sym} -20 -580 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 -460 0 0 {name=l21 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -40 -460 0 0 {name=l22 sig_type=std_logic lab=VSSA}

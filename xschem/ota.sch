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
T {Input pair and folded cascode} 100 40 0 0 0.5 0.5 {}
T {Class-AB output and Miller compensation} 1500 40 0 0 0.5 0.5 {}
T {Reference mirrors and bias filters} 100 1080 0 0 0.5 0.5 {}
T {Cascode bias} 100 1440 0 0 0.5 0.5 {}
T {Translinear bias} 100 1850 0 0 0.5 0.5 {}
T {The fold sources and the tail see the reference only below about 25 kHz, where the loop removes it.} 1400 1180 0 0 0.25 0.25 {}
T {VBPS and VBNT have no off switch of their own: a leaking switch would offset them through 2 Mohm.} 1400 1210 0 0 0.25 0.25 {}
T {They follow IBIAS and VBN within about 50 us when EN falls.} 1400 1240 0 0 0.25 0.25 {}
T {CTP and CTN keep the noise of the 0.6 uA replica currents out of the output quiescent current.} 900 2040 0 0 0.25 0.25 {}
T {CO1 to CO6 put 15 pF on OUT. Above the loop crossover the output stage} 2300 980 0 0 0.25 0.25 {}
T {looks like a diode into OUT, so this capacitance sets its noise.} 2300 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 1 {name=MPB L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reference diode, 1 uA, four 2
um fingers} 40 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPN L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 uA into the NMOS reference} 490 1192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1350 0 0 {name=MNB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS reference diode, 1 uA} 490 1342 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=SWBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the PMOS mirror off} 690 1192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=SWBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the NMOS mirror off} 690 1342 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 1250 0 0 {name=RFS W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
T {2 Mohm, pole near 23 kHz with
CFS and the source gates} 720 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1250 0 0 {name=CFS model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
T {2.5 pF unit} 920 1200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1250 0 0 {name=RFT W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
T {2 Mohm, pole near 27 kHz with
CFT and the tail gate} 1020 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1250 2 0 {name=CFT model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
T {2.5 pF unit} 1220 1200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1550 0 0 {name=MPCS L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5 uA source} 290 1542 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1660 0 0 {name=MNCB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {self-cascode top, density of
MNCL} 290 1652 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1770 0 0 {name=MNCA L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {self-cascode bottom sets
mirror Vds} 290 1762 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1730 0 0 {name=MNCS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5 uA sink} 590 1722 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1620 0 0 {name=MPCB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {self-cascode top, density of
MPCL} 590 1612 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1520 0 0 {name=MPCA L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {self-cascode bottom sets
source Vsd} 590 1512 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 700 0 0 {name=MNT L=4 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA tail, ten reference
units} 340 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 580 0 0 {name=MN1 L=2 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt for low flicker, 240 um2,
weak inversion at 5 uA} 60 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 580 0 1 {name=MN2 L=2 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt for low flicker, 240 um2,
weak inversion at 5 uA} 430 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MPSL L=2 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {6 uA, twenty-four fingers of
MPB, Vdsat near 0.1 V for
headroom} 790 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MPSR L=2 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {6 uA, twenty-four fingers of
MPB, Vdsat near 0.1 V for
headroom} 1190 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 330 0 0 {name=MPCL L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, 1 uA} 790 322 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 330 0 0 {name=MPCR L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, 1 uA} 1190 322 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=MNCL L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, 1 uA} 790 552 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 560 0 0 {name=MNCR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, 1 uA} 1190 552 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 690 0 0 {name=MNML L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror, long and narrow so its
noise current stays low} 790 682 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 690 0 0 {name=MNMR L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror, long and narrow so its
noise current stays low} 1190 682 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 440 0 0 {name=MPFR L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {floating source, own well,
deep weak inversion} 1190 432 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 440 0 1 {name=MNFR L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {floating source, weak
inversion} 1340 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1950 0 0 {name=MPD1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one sixth of MPO} 290 1942 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2060 0 0 {name=MPD2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {copy of MPFR in its own well} 290 2052 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2170 0 0 {name=MNTS L=4 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.6 uA sink} 290 2162 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1950 0 0 {name=MPTS L=2 W=4.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.6 uA source} 690 1942 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2060 0 0 {name=MND2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {copy of MNFR} 690 2052 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2170 0 0 {name=MND1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {one sixth of MNO} 690 2162 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 2060 0 0 {name=CTP model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
T {2.5 pF unit} 360 2100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 2060 0 0 {name=CTN model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
T {2.5 pF unit} 760 2100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MPS L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cuts the lvt output path,
L=0.5 for low leakage at 85 C} 1790 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 330 0 0 {name=MPO L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {six times MPD1, about 4.8 uA
with DIBL} 1790 322 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 560 0 0 {name=MNO L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {six times MND1, about 4.8 uA
with DIBL} 1790 552 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 560 0 0 {name=SWO L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls OUT to VSSA when off} 1990 552 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 660 0 0 {name=SWG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds MNO off} 1400 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 900 0 0 {name=CO1 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
T {CO1 to CO6: 2.5 pF units} 2300 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 900 0 0 {name=CO2 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 900 0 0 {name=CO3 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 900 0 0 {name=CO4 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 900 0 0 {name=CO5 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 900 0 0 {name=CO6 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=RZP W=1 L=85 model=res_high_po spiceprefix=X mult=1}
T {nulling resistor, about 28
kohm} 2220 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2200 600 0 0 {name=RZN W=1 L=85 model=res_high_po spiceprefix=X mult=1}
T {nulling resistor, about 28
kohm} 2220 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 300 0 0 {name=CP1 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
T {CP1 to CP10: 2.5 pF units} 2300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 300 0 0 {name=CP2 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 300 0 0 {name=CP3 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 300 0 0 {name=CP4 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 300 0 0 {name=CP5 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 300 0 0 {name=CP6 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 300 0 0 {name=CP7 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 300 0 0 {name=CP8 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 300 0 0 {name=CP9 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 300 0 0 {name=CP10 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 700 0 0 {name=CN1 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
T {CN1 to CN10: 2.5 pF units} 2300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 700 0 0 {name=CN2 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 700 0 0 {name=CN3 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 700 0 0 {name=CN4 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 700 0 0 {name=CN5 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 700 0 0 {name=CN6 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 700 0 0 {name=CN7 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 700 0 0 {name=CN8 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 700 0 0 {name=CN9 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 700 0 0 {name=CN10 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
N 220 610 220 640 {}
N 380 610 380 640 {}
N 220 640 300 640 {}
N 380 640 300 640 {}
N 300 640 300 670 {}
N 720 230 720 260 {}
N 720 260 720 300 {}
N 220 550 220 260 {}
N 220 260 720 260 {}
N 1120 230 1120 250 {}
N 1120 250 1120 300 {}
N 380 550 380 250 {}
N 380 250 1120 250 {}
N 720 360 720 440 {}
N 720 440 720 530 {}
N 720 440 640 440 {}
N 640 440 640 690 {}
N 640 690 680 690 {}
N 640 690 640 760 {}
N 640 760 1040 760 {}
N 1040 760 1040 690 {}
N 1040 690 1080 690 {}
N 720 590 720 625 {}
N 720 625 720 660 {}
N 1120 590 1120 625 {}
N 1120 625 1120 660 {}
N 1120 360 1120 385 {}
N 1120 385 1120 410 {}
N 1120 385 1280 385 {}
N 1280 385 1280 410 {}
N 1280 385 1560 385 {}
N 1560 385 1560 330 {}
N 1560 330 1680 330 {}
N 1560 330 1560 120 {}
N 1560 120 2200 120 {}
N 2200 120 2200 170 {}
N 1120 470 1120 500 {}
N 1120 500 1120 530 {}
N 1280 470 1280 500 {}
N 1280 500 1120 500 {}
N 1280 500 1560 500 {}
N 1560 500 1560 560 {}
N 1560 560 1680 560 {}
N 1560 560 1560 630 {}
N 1560 500 2200 500 {}
N 2200 500 2200 570 {}
N 1720 230 1720 265 {}
N 1720 265 1720 300 {}
N 1720 360 1720 445 {}
N 1720 445 1720 530 {}
N 1720 445 1920 445 {}
N 1920 445 1920 530 {}
N 1920 445 2100 445 {}
N 2100 445 2100 330 {}
N 2100 330 2300 330 {}
N 2100 445 2100 730 {}
N 2100 730 2300 730 {}
N 2100 730 2100 870 {}
N 2100 870 2300 870 {}
N 2200 230 2200 270 {}
N 2200 270 2300 270 {}
N 2200 630 2200 670 {}
N 2200 670 2300 670 {}
N 2300 270 2380 270 {}
N 2300 330 2380 330 {}
N 2300 670 2380 670 {}
N 2300 730 2380 730 {}
N 2380 270 2460 270 {}
N 2380 330 2460 330 {}
N 2380 670 2460 670 {}
N 2380 730 2460 730 {}
N 2460 270 2540 270 {}
N 2460 330 2540 330 {}
N 2460 670 2540 670 {}
N 2460 730 2540 730 {}
N 2540 270 2620 270 {}
N 2540 330 2620 330 {}
N 2540 670 2620 670 {}
N 2540 730 2620 730 {}
N 2620 270 2700 270 {}
N 2620 330 2700 330 {}
N 2620 670 2700 670 {}
N 2620 730 2700 730 {}
N 2700 270 2780 270 {}
N 2700 330 2780 330 {}
N 2700 670 2780 670 {}
N 2700 730 2780 730 {}
N 2780 270 2860 270 {}
N 2780 330 2860 330 {}
N 2780 670 2860 670 {}
N 2780 730 2860 730 {}
N 2860 270 2940 270 {}
N 2860 330 2940 330 {}
N 2860 670 2940 670 {}
N 2860 730 2940 730 {}
N 2940 270 3020 270 {}
N 2940 330 3020 330 {}
N 2940 670 3020 670 {}
N 2940 730 3020 730 {}
N 2300 870 2380 870 {}
N 2300 930 2380 930 {}
N 2380 870 2460 870 {}
N 2380 930 2460 930 {}
N 2460 870 2540 870 {}
N 2460 930 2540 930 {}
N 2540 870 2620 870 {}
N 2540 930 2620 930 {}
N 2620 870 2700 870 {}
N 2620 930 2700 930 {}
N 220 1200 260 1200 {}
N 260 1200 380 1200 {}
N 260 1200 260 1260 {}
N 260 1260 180 1260 {}
N 180 1230 180 1260 {}
N 420 1230 420 1290 {}
N 420 1290 420 1320 {}
N 420 1290 360 1290 {}
N 360 1290 360 1350 {}
N 360 1350 380 1350 {}
N 800 1280 800 1310 {}
N 800 1310 900 1310 {}
N 900 1310 900 1280 {}
N 1100 1280 1100 1310 {}
N 1100 1310 1200 1310 {}
N 1200 1310 1200 1280 {}
N 220 1580 220 1605 {}
N 220 1605 220 1630 {}
N 220 1605 160 1605 {}
N 160 1605 160 1660 {}
N 160 1660 180 1660 {}
N 160 1660 160 1770 {}
N 160 1770 180 1770 {}
N 220 1690 220 1715 {}
N 220 1715 220 1740 {}
N 520 1550 520 1570 {}
N 520 1570 520 1590 {}
N 520 1650 520 1675 {}
N 520 1675 520 1700 {}
N 520 1675 460 1675 {}
N 460 1675 460 1620 {}
N 460 1620 480 1620 {}
N 460 1620 460 1520 {}
N 460 1520 480 1520 {}
N 220 1980 220 2005 {}
N 220 2005 220 2030 {}
N 220 2005 160 2005 {}
N 160 2005 160 1950 {}
N 160 1950 180 1950 {}
N 220 2090 220 2115 {}
N 220 2115 220 2140 {}
N 220 2115 160 2115 {}
N 160 2115 160 2060 {}
N 160 2060 180 2060 {}
N 620 1980 620 2005 {}
N 620 2005 620 2030 {}
N 620 2005 560 2005 {}
N 560 2005 560 2060 {}
N 560 2060 580 2060 {}
N 620 2090 620 2115 {}
N 620 2115 620 2140 {}
N 620 2115 560 2115 {}
N 560 2115 560 2170 {}
N 560 2170 580 2170 {}
C {lab_pin.sym} 300 640 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 260 0 0 {name=l2 sig_type=std_logic lab=FOLDL}
C {lab_pin.sym} 380 250 0 0 {name=l3 sig_type=std_logic lab=FOLDR}
C {lab_pin.sym} 640 440 0 0 {name=l4 sig_type=std_logic lab=MIRGL}
C {lab_pin.sym} 720 625 0 1 {name=l5 sig_type=std_logic lab=MIRSL}
C {lab_pin.sym} 1120 625 0 1 {name=l6 sig_type=std_logic lab=MIRSR}
C {lab_pin.sym} 1560 120 0 0 {name=l7 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2200 500 0 1 {name=l8 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2100 330 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1720 265 0 1 {name=l10 sig_type=std_logic lab=SRCP}
C {lab_pin.sym} 2200 270 0 0 {name=l11 sig_type=std_logic lab=CCP}
C {lab_pin.sym} 2200 670 0 0 {name=l12 sig_type=std_logic lab=CCN}
C {lab_pin.sym} 180 580 0 0 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 580 0 1 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 580 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 380 580 0 0 {name=l16 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 300 730 0 1 {name=l17 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 300 700 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 560 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 690 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 720 0 1 {name=l21 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1120 560 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1120 690 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1120 720 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 440 0 0 {name=l25 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1720 590 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1720 560 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1920 590 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1920 560 0 1 {name=l29 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1560 690 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1560 660 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2300 930 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2180 200 0 0 {name=l33 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2180 600 0 0 {name=l34 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 170 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 200 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 330 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 170 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 200 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 330 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1720 170 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1720 200 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1720 330 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 200 0 0 {name=l44 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 1080 200 0 0 {name=l45 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 680 330 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1080 330 0 0 {name=l47 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 680 560 0 0 {name=l48 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1080 560 0 0 {name=l49 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1080 440 0 0 {name=l50 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 1320 440 0 1 {name=l51 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 260 700 0 0 {name=l52 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1680 200 0 0 {name=l53 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1880 560 0 0 {name=l54 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 660 0 0 {name=l55 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1120 440 0 1 {name=l56 sig_type=std_logic lab=GP}
C {lab_pin.sym} 180 1260 0 0 {name=l57 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 360 1290 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 1310 0 0 {name=l59 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 1100 1310 0 0 {name=l60 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 180 1170 0 0 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 1200 0 0 {name=l62 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1170 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1200 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1380 0 1 {name=l65 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 1350 0 1 {name=l66 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1170 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 1200 0 0 {name=l68 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 1230 0 1 {name=l69 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 1200 0 1 {name=l70 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 1320 0 1 {name=l71 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 1350 0 0 {name=l72 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 1380 0 1 {name=l73 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1350 0 1 {name=l74 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 800 1220 0 1 {name=l75 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 780 1250 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 1220 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1100 1220 0 1 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1080 1250 0 0 {name=l79 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1200 1220 0 1 {name=l80 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 160 1605 0 0 {name=l81 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 220 1715 0 1 {name=l82 sig_type=std_logic lab=XN}
C {lab_pin.sym} 520 1570 0 1 {name=l83 sig_type=std_logic lab=XP}
C {lab_pin.sym} 460 1675 0 0 {name=l84 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 1520 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 1550 0 0 {name=l86 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 220 1550 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1660 0 1 {name=l88 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 1800 0 1 {name=l89 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 1770 0 1 {name=l90 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 1490 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 1520 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 1620 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 1730 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 1760 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 1730 0 1 {name=l96 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 160 2005 0 0 {name=l97 sig_type=std_logic lab=TLP}
C {lab_pin.sym} 160 2115 0 0 {name=l98 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 560 2005 0 0 {name=l99 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 560 2115 0 0 {name=l100 sig_type=std_logic lab=TLN}
C {lab_pin.sym} 220 1920 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1950 0 1 {name=l102 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 2060 0 1 {name=l103 sig_type=std_logic lab=TLP}
C {lab_pin.sym} 180 2170 0 0 {name=l104 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 2200 0 1 {name=l105 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 2170 0 1 {name=l106 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 2030 0 1 {name=l107 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 340 2090 0 1 {name=l108 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 620 1920 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 1950 0 0 {name=l110 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 620 1950 0 1 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 2060 0 1 {name=l112 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 2200 0 1 {name=l113 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 2170 0 1 {name=l114 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 740 2030 0 1 {name=l115 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 740 2090 0 1 {name=l116 sig_type=std_logic lab=VSSA}

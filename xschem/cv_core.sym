v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 80 0 100 0 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=SUM dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 -102.5 -97.5 -97.5 {name=IBIAS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=END dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ENDB dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RSTD dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RSTDB dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=CF1D dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CF1DB dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CF2D dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=CF2DB dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=CF3D dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=CF3DB dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=VREF dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDDA dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSSA dir=inout}
T {SUM} -76 -126 0 0 0.15 0.15 {}
T {IBIAS} -76 -106 0 0 0.15 0.15 {}
T {END} -76 -86 0 0 0.15 0.15 {}
T {ENDB} -76 -66 0 0 0.15 0.15 {}
T {RSTD} -76 -46 0 0 0.15 0.15 {}
T {RSTDB} -76 -26 0 0 0.15 0.15 {}
T {CF1D} -76 -6 0 0 0.15 0.15 {}
T {CF1DB} -76 14 0 0 0.15 0.15 {}
T {CF2D} -76 34 0 0 0.15 0.15 {}
T {CF2DB} -76 54 0 0 0.15 0.15 {}
T {CF3D} -76 74 0 0 0.15 0.15 {}
T {CF3DB} -76 94 0 0 0.15 0.15 {}
T {VREF} -76 114 0 0 0.15 0.15 {}
T {OUT} 52 -6 0 0 0.15 0.15 {}
T {VDDA} 4 -136 0 0 0.15 0.15 {}
T {VSSA} 4 124 0 0 0.15 0.15 {}
T {@symname} -30 -20 0 0 0.25 0.25 {}
T {@name} 84 -156 0 0 0.2 0.2 {}

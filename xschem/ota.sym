v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -40 {}
L 4 -40 80 -40 50 {}
L 4 -20 80 -20 40 {}
L 4 0 80 0 30 {}
L 4 20 80 20 20 {}
L 4 -54 -30 -46 -30 {}
L 4 -50 -34 -50 -26 {}
L 4 -54 30 -46 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 17.5 77.5 22.5 82.5 {name=IBIAS dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=EN dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=ENB dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDDA dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VSSA dir=inout}
T {@symname} -40 -8 0 0 0.25 0.25 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
T {INP} -78 -44 0 0 0.15 0.15 {}
T {INN} -78 16 0 0 0.15 0.15 {}
T {OUT} 64 -14 0 0 0.15 0.15 {}
T {VDDA} -16 -80 0 0 0.15 0.15 {}
T {EN} -40 64 3 0 0.15 0.15 {}
T {VSSA} -20 64 3 0 0.15 0.15 {}
T {ENB} 0 64 3 0 0.15 0.15 {}
T {IBIAS} 20 64 3 0 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -40 -60 -40 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
L 4 40 40 40 60 {}
L 4 -40 40 -40 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
B 5 -42.5 -62.5 -37.5 -57.5 {name=EN dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=ENB dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=OFF dir=in}
B 5 -42.5 57.5 -37.5 62.5 {name=OFFB dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VREF dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 62 -56 0 0 0.2 0.2 {}
T {A} -56 -8 0 0 0.15 0.15 {}
T {B} 48 -8 0 0 0.15 0.15 {}
T {EN} -44 -36 0 0 0.15 0.15 {}
T {ENB} -26 -24 0 0 0.15 0.15 {}
T {VDD} 12 -36 0 0 0.15 0.15 {}
T {VREF} -10 26 0 0 0.15 0.15 {}
T {VSS} 32 26 0 0 0.15 0.15 {}
T {OFF} -56 26 0 0 0.15 0.15 {}
T {OFFB} -44 42 0 0 0.15 0.15 {}

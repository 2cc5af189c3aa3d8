v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -60 60 -60 80 {}
L 4 -40 60 -40 80 {}
L 4 -20 60 -20 80 {}
L 4 0 60 0 80 {}
L 4 20 60 20 80 {}
L 4 40 60 40 80 {}
L 4 -40 -80 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 40 -80 40 -60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SUM dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=SEL1 dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=SEL1B dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=SEL2 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=SEL2B dir=in}
B 5 17.5 77.5 22.5 82.5 {name=SEL3 dir=in}
B 5 37.5 77.5 42.5 82.5 {name=SEL3B dir=in}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VREF dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=VSS dir=inout}
T {@symname} -36 -10 0 0 0.25 0.25 {}
T {@name} 82 -76 0 0 0.2 0.2 {}
T {SUM} -76 -8 0 0 0.15 0.15 {}
T {OUT} 56 -8 0 0 0.15 0.15 {}
T {SEL1} -60 56 3 0 0.15 0.15 {}
T {SEL1B} -40 56 3 0 0.15 0.15 {}
T {SEL2} -20 56 3 0 0.15 0.15 {}
T {SEL2B} 0 56 3 0 0.15 0.15 {}
T {SEL3} 20 56 3 0 0.15 0.15 {}
T {SEL3B} 40 56 3 0 0.15 0.15 {}
T {VREF} -52 -56 0 0 0.15 0.15 {}
T {VDD} -10 -56 0 0 0.15 0.15 {}
T {VSS} 30 -56 0 0 0.15 0.15 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 20 60 20 {}
L 4 -60 -80 -60 20 {}
L 4 60 -80 60 20 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INP dir=in}
T {INP} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INN dir=in}
T {INN} -55 -46 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=OUTP dir=inout}
T {OUTP} 55 -66 0 1 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUTN dir=inout}
T {OUTN} 55 -46 0 1 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VCAS dir=in}
T {VCAS} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
T {VSS} -55 -6 0 0 0.2 0.2 {}
T {@symname} -50 25 0 0 0.2 0.2 {}
T {@name} -50 -100 0 0 0.2 0.2 {}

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
L 4 -60 -20 60 -20 {}
L 4 -60 -80 -60 -20 {}
L 4 60 -80 60 -20 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=IREF dir=in}
T {IREF} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
T {VSS} -55 -46 0 0 0.2 0.2 {}
T {@symname} -50 -15 0 0 0.2 0.2 {}
T {@name} -50 -100 0 0 0.2 0.2 {}

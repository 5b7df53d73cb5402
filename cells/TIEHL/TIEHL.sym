v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 77.5 -22.5 82.5 -17.5 {name=HI dir=out}
B 5 77.5 17.5 82.5 22.5 {name=LO dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
T {HI} 55 -25 0 1 0.15 0.15 {}
T {LO} 55 15 0 1 0.15 0.15 {}
T {VDD} -10 -57.5 0 0 0.15 0.15 {}
T {VSS} -10 47.5 0 0 0.15 0.15 {}
T {@name} 5 -77.5 0 0 0.2 0.2 {}
T {@symname} 5 62.5 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
T {VDD} -10 -37.5 0 0 0.15 0.15 {}
T {VSS} -10 27.5 0 0 0.15 0.15 {}
T {@name} 5 -57.5 0 0 0.2 0.2 {}
T {@symname} 5 42.5 0 0 0.2 0.2 {}

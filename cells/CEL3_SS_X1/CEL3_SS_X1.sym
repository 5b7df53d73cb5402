v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=C dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
T {A} -55 -45 0 0 0.15 0.15 {}
T {B} -55 -5 0 0 0.15 0.15 {}
T {C} -55 35 0 0 0.15 0.15 {}
T {Y} 55 -5 0 1 0.15 0.15 {}
T {VDD} -10 -57.5 0 0 0.15 0.15 {}
T {VSS} -10 47.5 0 0 0.15 0.15 {}
T {C3} 0 0 0 0 0.4 0.4 {hcenter=true vcenter=true}
T {@name} 5 -77.5 0 0 0.2 0.2 {}
T {@symname} 5 62.5 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=A_T dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A_F dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=B_T dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=B_F dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=Y_T dir=out}
B 5 97.5 17.5 102.5 22.5 {name=Y_F dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
T {A_T} -75 -65 0 0 0.15 0.15 {}
T {A_F} -75 -45 0 0 0.15 0.15 {}
T {B_T} -75 -25 0 0 0.15 0.15 {}
T {B_F} -75 -5 0 0 0.15 0.15 {}
T {EN} -75 35 0 0 0.15 0.15 {}
T {Y_T} 75 -25 0 1 0.15 0.15 {}
T {Y_F} 75 15 0 1 0.15 0.15 {}
T {VDD} -10 -77.5 0 0 0.15 0.15 {}
T {VSS} -10 67.5 0 0 0.15 0.15 {}
T {DR^} 0 0 0 0 0.4 0.4 {hcenter=true vcenter=true}
T {@name} 5 -97.5 0 0 0.2 0.2 {}
T {@symname} 5 82.5 0 0 0.2 0.2 {}

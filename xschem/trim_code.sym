# Written by xschem/trim_code.tcl; do not edit.
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=Xcode"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 7 60 -20 80 -20 {bus=true}
L 7 60 20 80 20 {bus=true}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=T2[9:0] dir=out}
B 5 77.5 17.5 82.5 22.5 {name=T4[9:0] dir=out}
T {VDD} -10 -37.5 0 0 0.2 0.2 {}
T {VSS} -10 22.5 0 0 0.2 0.2 {}
T {T2[9:0]} 55 -27.5 0 1 0.2 0.2 {}
T {T4[9:0]} 55 12.5 0 1 0.2 0.2 {}
T {@symname} -55 -55 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}

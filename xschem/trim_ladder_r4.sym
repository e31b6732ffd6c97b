# Written by xschem/trim_ladder.tcl; do not edit.
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XL1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 0 -60 0 -80 {}
L 4 0 60 0 80 {}
L 4 40 0 60 0 {}
L 7 -40 -20 -60 -20 {bus=true}
L 7 -40 20 -60 20 {bus=true}
B 5 -2.5 -82.5 2.5 -77.5 {name=P dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=N dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=VSS dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=G[9:0] dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=GB[9:0] dir=in}
T {P} 5 -57.5 0 0 0.2 0.2 {}
T {N} 5 42.5 0 0 0.2 0.2 {}
T {VSS} 35 -5 0 1 0.2 0.2 {}
T {G[9:0]} -35 -25 0 0 0.2 0.2 {}
T {GB[9:0]} -35 15 0 0 0.2 0.2 {}
T {@symname} -10 -95 0 1 0.2 0.2 {}
T {@name} 45 -80 0 0 0.2 0.2 {}
T {LSB 195.5 ohm} 45 45 0 0 0.2 0.2 {layer=13}

# Written by xschem/trim_ladder.tcl; do not edit.
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XD1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -60 0 -80 {}
L 4 0 60 0 80 {}
L 7 -60 0 -80 0 {bus=true}
L 7 60 -20 80 -20 {bus=true}
L 7 60 20 80 20 {bus=true}
B 5 -2.5 -82.5 2.5 -77.5 {name=VH dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRIM[9:0] dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=G[9:0] dir=out}
B 5 77.5 17.5 82.5 22.5 {name=GB[9:0] dir=out}
T {VH} 5 -57.5 0 0 0.2 0.2 {}
T {VSS} 5 42.5 0 0 0.2 0.2 {}
T {TRIM[9:0]} -55 -5 0 0 0.2 0.2 {}
T {G[9:0]} 55 -25 0 1 0.2 0.2 {}
T {GB[9:0]} 55 15 0 1 0.2 0.2 {}
T {@symname} -10 -95 0 1 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}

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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 40 -30 60 -30 {}
L 4 40 30 60 30 {}
L 4 -60 0 -40 0 {bus=true}
B 5 -2.5 -82.5 2.5 -77.5 {name=P dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=N dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=VDD dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=VSS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=TRIM[9:0] dir=in}
T {P} 5 -57.5 0 0 0.2 0.2 {}
T {N} 5 42.5 0 0 0.2 0.2 {}
T {VDD} 35 -35 0 1 0.2 0.2 {}
T {VSS} 35 25 0 1 0.2 0.2 {}
T {TRIM[9:0]} -35 -5 0 0 0.2 0.2 {}
T {@symname} -35 -95 0 0 0.2 0.2 {}
T {@name} 45 -80 0 0 0.2 0.2 {}
T {LSB 195.5 ohm} 45 45 0 0 0.2 0.2 {layer=13}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 0 100 0 {}
L 7 -100 -20 -80 -20 {bus=true}
L 7 -100 20 -80 20 {bus=true}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VREF dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM_R2[9:0] dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM_R4[9:0] dir=in}
T {VDD} -10 -57.5 0 0 0.2 0.2 {}
T {VSS} -10 42.5 0 0 0.2 0.2 {}
T {VREF} 75 -7.5 0 1 0.2 0.2 {}
T {TRIM_R2[9:0]} -75 -27.5 0 0 0.2 0.2 {}
T {TRIM_R4[9:0]} -75 12.5 0 0 0.2 0.2 {}
T {@symname} -75 -80 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}

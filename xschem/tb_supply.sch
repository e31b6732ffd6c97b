v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bandgap.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=0}
C {lab_pin.sym} 100 0 0 1 {name=l3 lab=vref}
C {lab_pin.sym} -100 -20 0 0 {name=l4 lab=t2[9:0]}
C {lab_pin.sym} -100 20 0 0 {name=l5 lab=t4[9:0]}
C {trim_code.sym} -300 0 0 0 {name=Xcode}
C {lab_pin.sym} -300 -60 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -300 60 0 0 {name=l7 lab=0}
C {lab_pin.sym} -220 -20 0 1 {name=l8 lab=t2[9:0]}
C {lab_pin.sym} -220 20 0 1 {name=l9 lab=t4[9:0]}
C {capa.sym} 200 40 0 0 {name=Cload value=10p m=1}
C {lab_pin.sym} 200 10 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 200 70 0 0 {name=l11 lab=0}
C {vsource.sym} -500 0 0 0 {name=Vdd value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -500 30 0 0 {name=l13 lab=0}
C {code_shown.sym} -500 200 0 0 {name=control only_toplevel=false value="
* the working point as in the spread testbench
.param code_r2=512 code_r4=512
.nodeset v(xdut.a)=0.67 v(xdut.b)=0.67 v(xdut.bq)=0.63 v(xdut.c)=0.70 v(vref)=0.71
+ v(xdut.nb)=0.35 v(xdut.x1)=0.7 v(xdut.x2)=0.7 v(xdut.tail)=0.3 v(xdut.st)=0
+ v(xdut.sg)=0.4 v(xdut.sc)=0.6 v(xdut.pg)=\{vdd-0.73\} v(xdut.stb)=\{vdd\}
.control
let step = ($temp + 41) / 4
dc temp -41 $temp $&step
let last = length(v(vref)) - 1
let idd_ua = -1e6 * vdd#branch[last]
echo idd_ua = $&idd_ua
.endc
"}

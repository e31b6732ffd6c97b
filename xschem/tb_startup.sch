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
C {vsource.sym} -500 0 0 0 {name=Vdd value="dc \{vdd\} pwl(0 0 \{ramp\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -500 30 0 0 {name=l13 lab=0}
C {code_shown.sym} -500 200 0 0 {name=control only_toplevel=false value="
* The target is the working point at the same corner, found as in the spread
* testbench, and it must lie in the window below. Both ramps start from 0 V
* with every node at 0 V. ngspice takes the nodesets as initial values under
* uic, so they are set to 0 V (start = 0) before the ramps. The time step is
* held to 50 ns on the 10 us ramp and 250 ns on the 1 ms ramp, because the
* step control collapses on the start-up's release otherwise (250 ns and
* 100 ns each failed on the 10 us ramp for some runs).
.param code_r2=512 code_r4=512 ramp=10u start=1
.nodeset v(xdut.a)=\{0.67*start\} v(xdut.b)=\{0.67*start\} v(xdut.bq)=\{0.63*start\} v(xdut.c)=\{0.70*start\}
+ v(vref)=\{0.71*start\} v(xdut.nb)=\{0.35*start\} v(xdut.x1)=\{0.7*start\} v(xdut.x2)=\{0.7*start\}
+ v(xdut.tail)=\{0.3*start\} v(xdut.st)=0 v(xdut.sg)=\{0.4*start\} v(xdut.sc)=\{0.6*start\}
+ v(xdut.pg)=\{(vdd-0.73)*start\} v(xdut.stb)=\{vdd*start\}
.control
echo startup_window_low_v = 0.63
echo startup_window_high_v = 0.77
let step = ($temp + 41) / 4
dc temp -41 $temp $&step
let last = length(v(vref)) - 1
let target = v(vref)[last]
echo startup_final_v = $&target
let edge = 0.99 * target
set low = "$&edge"
let edge = 1.01 * target
set high = "$&edge"

alterparam start = 0
alterparam ramp = 10u
reset
tran 100n 300u 0 50n uic
wrdata startup_fast.txt v(vref)
meas tran startup_cross_low_s when v(vref)=$low cross=last
meas tran startup_cross_high_s when v(vref)=$high cross=last

alterparam ramp = 1m
reset
tran 1u 1.5m 0 250n uic
wrdata startup_slow.txt v(vref)
.endc
"}

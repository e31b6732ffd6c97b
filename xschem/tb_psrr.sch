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
C {vsource.sym} -500 0 0 0 {name=Vdd value="dc \{vdd\} ac 1" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -500 30 0 0 {name=l13 lab=0}
C {code_shown.sym} -500 200 0 0 {name=control only_toplevel=false value="
* AC needs Newton's operating point, and Newton fails at 120 C and for some
* samples, so the operating point comes from ngspice's transient, here a 10 us
* supply ramp from 0 V run to 300 us in steps of at most 50 ns.
.param code_r2=512 code_r4=512
.control
optran 1 0 0 50n 300u 10u
op
let psrr_vref_v = v(vref)
echo psrr_vref_v = $&psrr_vref_v
ac dec 20 10 10meg
meas ac psrr_1k_db find vdb(vref) at=1k
.endc
"}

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
* The working point as in the spread testbench: VDD is swept from 1.08 to
* 1.32 V inside a temperature sweep from -41 C to the corner's, and the last
* block is the corner's. The temperature takes 16 steps, because at each new
* block VDD falls back to 1.08 V as well, and steps of 40 C sent every point
* at fast_hot into gmin stepping. The sweep starts at 1.08 V at every corner, so the
* nodesets of the mirror gate and ST's inverter are those of 1.08 V.
.param code_r2=512 code_r4=512
.param start=1
.nodeset v(xdut.a)=\{0.67*start\} v(xdut.b)=\{0.67*start\} v(xdut.bq)=\{0.63*start\} v(xdut.c)=\{0.70*start\}
+ v(vref)=\{0.71*start\} v(xdut.nb)=\{0.35*start\} v(xdut.x1)=\{0.7*start\} v(xdut.x2)=\{0.7*start\}
+ v(xdut.tail)=\{0.3*start\} v(xdut.st)=0 v(xdut.sg)=\{0.4*start\} v(xdut.sc)=\{0.6*start\}
+ v(xdut.pg)=\{0.59*start\} v(xdut.stb)=\{1.32*start\}
.control
let step = ($temp + 41) / 16
foreach code 0 511 512 1023
  alterparam code_r2 = $code
  if $temp > 100
    alterparam start = 0
  end
  reset
  if $temp > 100
    dc vdd 0 1.32 0.02
  else
    dc vdd 1.32 1.08 -0.02 temp -41 $temp $&step
  end
  let total = length(v(vref))
  let first = total - 13
  let last = total - 1
  let output = v(vref)[first,last]
  wrdata line_$code v(vref)
  let change = 1000 * (vecmax(output) - vecmin(output)) / 0.24
  echo line_vector_$code = $&change
end
.endc
"}

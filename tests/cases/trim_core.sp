synthetic bandgap core for the trim search, behavioural
* Test deck with ideal sources only. It follows tests/core_model.tcl with its
* nominal parameters, so the search must find the same codes here as on the
* fake simulator.
* Vref is one source of temper alone, because a chain of B-source nodes is
* solved only to reltol in the DC sweep, which left microvolts of error.

.param trim_r2=512 trim_r4=512
.param vg0=1.17 vbe10=0.72 eta=3.5 offset3=0.0179 ratio=8
.param r1=84e3 r3=470e3 tc4=1000e-6
.param r2mid=741e3 r2span=0.24 r4mid=232e3 r4span=0.40
.param lsb2={r2span*r2mid/1023} base2={r2mid-511*lsb2}
.param lsb4={r4span*r4mid/1023} base4={r4mid-511*lsb4}
.param r2={base2+lsb2*(1023-trim_r2)}

* Q1 with a PTAT current, Q3 with a constant one
.func kelvin() {temper + 273.15}
.func vt() {8.617333e-5*kelvin()}
.func vbe1() {vg0 - (vg0 - vbe10)*kelvin()/300.15 - (eta - 1)*vt()*ln(kelvin()/300.15)}
.func vbe3() {vg0 - (vg0 - vbe10 - offset3)*kelvin()/300.15 - eta*vt()*ln(kelvin()/300.15)}

* R4 of rppd and rsil in series with its trim
.func r4() {base4*(1 + tc4*(temper - 27)) + lsb4*(1023 - trim_r4)}

Bvref vref 0 V = r3*(vt()*ln(ratio)/r1 + vbe1()/r2 + (vbe1() - vbe3())/r4())
.end

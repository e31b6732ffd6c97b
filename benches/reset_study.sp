reset study: one sample's mismatch across reset and alterparam
* Run outside CI with: signoff sim benches/reset_study.toml reset_study --corner tt --samples 4
* Each pair is printed three times: after the first op, after a plain reset, and after
* the bias is moved by alterparam and reset and then moved back the same way. The trim
* search changes its codes in the same way within one run.

.param ibias=1u
Vdd vdd 0 {vdd}

* 1:8 array, 1 uA a side
Xa q1 q2 0 npn_1to8_1x1
Iq1 vdd q1 {ibias}
Iq2 vdd q2 {ibias}

* two single kit units, 1 uA each, so their difference is mismatch alone
Ik1 vdd k1 1u
Xk1 k1 k1 0 0 npn13G2 Nx=1
Ik2 vdd k2 1u
Xk2 k2 k2 0 0 npn13G2 Nx=1

.control
op
let array_uv = 1e6 * (v(q1) - v(q2))
let kit_uv = 1e6 * (v(k1) - v(k2))
echo array_first_uv = $&array_uv
echo kit_first_uv = $&kit_uv

reset
op
let array_uv = 1e6 * (v(q1) - v(q2))
let kit_uv = 1e6 * (v(k1) - v(k2))
echo array_reset_uv = $&array_uv
echo kit_reset_uv = $&kit_uv

alterparam ibias = 2u
reset
op
alterparam ibias = 1u
reset
op
let array_uv = 1e6 * (v(q1) - v(q2))
let kit_uv = 1e6 * (v(k1) - v(k2))
echo array_alterparam_uv = $&array_uv
echo kit_alterparam_uv = $&kit_uv
.endc
.end

npn array mismatch bench: dVbe of the extracted reference array at 1 uA a side
* Both currents hang from the supply rail, as the core's PMOS mirror feeds
* these nodes. Each sample draws the kit's area mismatch of every unit.

Vdd vdd 0 {vdd}
Xarray q1 q2 0 npn_1to8_7x7
Iq1 vdd q1 1u
Iq2 vdd q2 1u

.control
op
let dvbe_mv = 1000 * (v(q1) - v(q2))
echo dvbe_mv = $&dvbe_mv
.endc
.end

resistor array mismatch bench: R2a to R2b of the extracted R2 array at 1 uA a group
* Both currents come from the supply rail, and both strings end on ground. Each
* sample draws the kit's sheet, width and length mismatch of every segment.

Vdd vdd 0 {vdd}
Xarray a 0 b 0 0 res_r2_pair
Ia vdd a 1u
Ib vdd b 1u

.control
op
let ratio = v(a) / v(b)
echo ratio = $&ratio
.endc
.end

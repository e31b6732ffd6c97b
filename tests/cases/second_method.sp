second method: box TC, line regulation and trim ladder figures from ngspice
* Ideal elements only. tests/test_second_method.tcl runs this deck and holds the
* figures of lib/nemap/measure.tcl against the ngspice figures printed here.

* Vref(T), first order flat with a T ln T bow peaking at 45 C
Bvref vref 0 V = 0.7 + 3e-5 * ((temper + 273.15 - 318.15) - (temper + 273.15) * ln((temper + 273.15) / 318.15))
Rvref vref 0 1meg

* output on a swept supply, lowest at 1.175 V and not at an end
Vdd vdd 0 1.2
Bline line 0 V = 0.7 + 1e-3 * (V(vdd) - 1.2) + 2e-2 * (V(vdd) - 1.2) * (V(vdd) - 1.2)
Rline line 0 1meg

* trim ladder, a bit of 1 shorts its segment
.param code=946
.param lsb=15.625
Itest 0 n0 1m
R0 n0 n1 {lsb}
S0 n0 n1 b0 0 short
Vb0 b0 0 {floor(code / 1) - 2 * floor(code / 2)}
R1 n1 n2 {2 * lsb}
S1 n1 n2 b1 0 short
Vb1 b1 0 {floor(code / 2) - 2 * floor(code / 4)}
R2 n2 n3 {4 * lsb}
S2 n2 n3 b2 0 short
Vb2 b2 0 {floor(code / 4) - 2 * floor(code / 8)}
R3 n3 n4 {8 * lsb}
S3 n3 n4 b3 0 short
Vb3 b3 0 {floor(code / 8) - 2 * floor(code / 16)}
R4 n4 n5 {16 * lsb}
S4 n4 n5 b4 0 short
Vb4 b4 0 {floor(code / 16) - 2 * floor(code / 32)}
R5 n5 n6 {32 * lsb}
S5 n5 n6 b5 0 short
Vb5 b5 0 {floor(code / 32) - 2 * floor(code / 64)}
R6 n6 n7 {64 * lsb}
S6 n6 n7 b6 0 short
Vb6 b6 0 {floor(code / 64) - 2 * floor(code / 128)}
R7 n7 n8 {128 * lsb}
S7 n7 n8 b7 0 short
Vb7 b7 0 {floor(code / 128) - 2 * floor(code / 256)}
R8 n8 n9 {256 * lsb}
S8 n8 n9 b8 0 short
Vb8 b8 0 {floor(code / 256) - 2 * floor(code / 512)}
R9 n9 n10 {512 * lsb}
S9 n9 n10 b9 0 short
Vb9 b9 0 {floor(code / 512) - 2 * floor(code / 1024)}
Vsense n10 0 0

* Ten closed switches add 10 * ron and the open ones leak through roff, so both
* are set far enough out to keep the ladder within 1 mohm of its ideal value.
.model short sw vt=0.5 vh=0 ron=1e-6 roff=1e12

.control
set numdgt=12
set wr_vecnames
set wr_singlescale

* box TC
dc temp -40 120 5
wrdata vref_temp.txt v(vref)
meas dc vref_pp pp v(vref) from=-40 to=120
meas dc vref_avg avg v(vref) from=-40 to=120
print vref_pp vref_avg

* line regulation
dc Vdd 1.08 1.32 0.005
wrdata line_supply.txt v(line)
meas dc line_pp pp v(line) from=1.08 to=1.32
print line_pp

* trim ladder
foreach value 946 1 512 0 1023
  alterparam code = $value
  reset
  op
  let ladder_$value = v(n0) / i(Vsense)
  print ladder_$value
end
.endc

.end

RC low pass with its corner at 1 kHz, driven by a 10 mV sine at 1 kHz

* tau = 159.155 us, so the start-up has died out long before the window at 2 ms
Vin in 0 dc 0 sin(0 10m 1k)
R1 in out 159.155k
C1 out 0 1n

* reltol well below the default, because the phase is read to 0.5 degree
.option reltol=1e-6
.tran 5u 7m 0 5u

.control
set wr_singlescale
set wr_vecnames
run
wrdata tone_rc.txt v(in) v(out)
.endc

.end

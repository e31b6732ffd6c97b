* Three-pole loop of ideal elements for tests/test_loop.tcl, included after
* .param sign=1 (negative feedback) or sign=-1. The loop gain is
* T(f) = 500 / ((1 + jf/1k) (1 + jf/1M) (1 + jf/10M)) and the amplifier's
* own gain is 1000 (60 dB).

* amplifier, 1 mS into 1 Mohm
Va a 0 0
Gamp 0 pgo b a 1m
Ro pgo 0 1meg

* The 1 kHz pole sits on the load side of the break, so a method that drops
* the load of pg from the amplifier misses it.
C1 pg 0 159.154943p

* feedback of 0.5 through poles at 1 MHz and 10 MHz, into b
E1 n1 0 pg 0 1
R2 n1 n2 1k
C2 n2 0 159.154943p
E2 n3 0 n2 0 1
R3 n3 n4 1k
C3 n4 0 15.9154943p
E3 b 0 n4 0 {-0.5 * sign}

* break
Vloop pg pgo dc 0 ac 1
Iloop 0 pgo dc 0 ac 0

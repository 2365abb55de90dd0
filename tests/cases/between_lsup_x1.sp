* lsup_x1 A to X rise from the DC state, at one slew and load between the Liberty's grid points

* The test sets slew and load. A swings on VDD and X on VDDH, and each is timed on its own rail. The slew is the
* 20 % to 80 % time of a straight ramp, so the full ramp lasts slew / 0.6.
.param slew = 0.02n
.param load = 60f
.param ramp = {slew / 0.6}
.param start = 20p
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6

* SUPPLIES AND INPUTS
Vvdd VDD 0 {vdd}
Vvddh VDDH 0 {vddh}
Vvss VSS 0 0
Va A 0 pwl(0 0 {start} 0 {start + ramp} {vdd})

* CELL AND LOAD
Xdut X A VDD VDDH VSS lsup_x1
Cload X 0 {load}

* At the slow corner the rise into 100 fF reaches 80 % of VDDH about 34 ns after A (24.7 ns to 50 % and a
* 17.1 ns slew in the Liberty), inside the 40 ns run.
.tran 5p {start + ramp + 40n}

.meas tran cell_rise trig v(A) val={0.5 * vdd} rise=1 targ v(X) val={0.5 * vddh} rise=1
.meas tran rise_transition trig v(X) val={0.2 * vddh} rise=1 targ v(X) val={0.8 * vddh} rise=1

.end

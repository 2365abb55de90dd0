* isoand_x1 ISO to X fall from the DC state, at one slew and load between the Liberty's grid points

* The test sets slew and load. A is held at VDD, so X follows ISO inverted. The slew is the 20 % to 80 % time
* of a straight ramp, so the full ramp lasts slew / 0.6.
.param slew = 0.6n
.param load = 60f
.param ramp = {slew / 0.6}
.param start = 20p
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6

* SUPPLIES AND INPUTS
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Va A 0 {vdd}
Viso ISO 0 pwl(0 0 {start} 0 {start + ramp} {vdd})

* CELL AND LOAD
Xdut X A ISO VDD VSS isoand_x1
Cload X 0 {load}

.tran 1p {start + ramp + 3n}

.meas tran cell_fall trig v(ISO) val={0.5 * vdd} rise=1 targ v(X) val={0.5 * vdd} fall=1
.meas tran fall_transition trig v(X) val={0.8 * vdd} fall=1 targ v(X) val={0.2 * vdd} fall=1

.end

* lsupprot_x1 function and delay at a skewed supply pair, extracted netlist, 0.1 ns input slew, 10 fF load

* The test fills in process, supply, high_supply and temperature with Python's string.Template before the run.
.lib cornerMOSlv.lib mos_$process
.lib cornerMOShv.lib mos_$process
.include lsupprot_x1.spice

.temp $temperature

.param supply = $supply
.param high_supply = $high_supply
.param slew = 0.1n
* The slew is the 20 to 80 % time, so the full ramp is 0.1 ns / 0.6.
.param ramp = {slew / 0.6}
.param load = 10f
.param a_rise = 1n
.param a_fall = 41n
.param stop = 81n
.param high_end = {a_fall - 0.1n}
.param low_end = {stop - 0.1n}
.param settle = 2n

* SUPPLIES AND INPUT
Vvdd VDD 0 {supply}
Vvddh VDDH 0 {high_supply}
Vvss VSS 0 0
Va A 0 pwl(0 0 {a_rise} 0 {a_rise + ramp} {supply} {a_fall} {supply} {a_fall + ramp} 0)

* CELL AND LOAD
Xdut X A VDD VDDH VSS lsupprot_x1
Cload X 0 {load}

.tran 10p {stop}

* A RISES, X RISES
.meas tran delay_rise trig v(A) val={0.5 * supply} rise=1 targ v(X) val={0.5 * high_supply} rise=1
.meas tran x_high find v(X) at={high_end}
.meas tran i_high avg par('-i(Vvddh)') from={high_end - settle} to={high_end}

* A FALLS, X FALLS
.meas tran delay_fall trig v(A) val={0.5 * supply} fall=1 targ v(X) val={0.5 * high_supply} fall=1
.meas tran x_low find v(X) at={low_end}
.meas tran i_low avg par('-i(Vvddh)') from={low_end - settle} to={low_end}

.end

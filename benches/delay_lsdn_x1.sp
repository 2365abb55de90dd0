* lsdn_x1 delay and drive: A on a 0.1 ns ramp from 0 V to VDDH, 10 fF and 100 fF, extracted netlist

* A swings on VDDH, which no kit cell drives, so it comes from a ramp. Delays run from A at VDDH / 2 to X at
* VDD / 2. sg13g2_buf_1, the nearest kit cell, is in the same bench with a 0.1 ns ramp on its own rail.
.param slew = 0.1n
* The slew is the 20 to 80 % time, so the full ramp is 0.1 ns / 0.6.
.param ramp = {slew / 0.6}
.param t_rise = 1n
.param t_fall = 11n
.param stop = 21n

* SUPPLIES AND INPUTS
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vhigh A 0 pwl(0 0 {t_rise} 0 {t_rise + ramp} {vddh} {t_fall} {vddh} {t_fall + ramp} 0)
Vlow up 0 pwl(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)

* CELLS AND LOADS
X10 x10 A VDD VSS lsdn_x1
C10 x10 0 10f
X100 x100 A VDD VSS lsdn_x1
C100 x100 0 100f

* KIT CELL
Xk10 yk10 up VDD VSS sg13g2_buf_1
Ck10 yk10 0 10f
Xk100 yk100 up VDD VSS sg13g2_buf_1
Ck100 yk100 0 100f

.tran 1p {stop}

* LSDN_X1
.meas tran rise_10f trig v(A) val={vddh / 2} rise=1 targ v(x10) val={vdd / 2} rise=1
.meas tran fall_10f trig v(A) val={vddh / 2} fall=1 targ v(x10) val={vdd / 2} fall=1
.meas tran rise_100f trig v(A) val={vddh / 2} rise=1 targ v(x100) val={vdd / 2} rise=1
.meas tran fall_100f trig v(A) val={vddh / 2} fall=1 targ v(x100) val={vdd / 2} fall=1
.meas tran worst_10f_ns param='1e9 * max(rise_10f, fall_10f)'
.meas tran worst_100f_ns param='1e9 * max(rise_100f, fall_100f)'

* INPUT SLEW, FOR THE LIBERTY AT THE SAME POINT
.meas tran slew_rise trig v(A) val={0.2 * vddh} rise=1 targ v(A) val={0.8 * vddh} rise=1
.meas tran slew_fall trig v(A) val={0.8 * vddh} fall=1 targ v(A) val={0.2 * vddh} fall=1
.meas tran slew_rise_ns param='1e9 * slew_rise'
.meas tran slew_fall_ns param='1e9 * slew_fall'

* SG13G2_BUF_1
.meas tran kit_rise_10f trig v(up) val={vdd / 2} rise=1 targ v(yk10) val={vdd / 2} rise=1
.meas tran kit_fall_10f trig v(up) val={vdd / 2} fall=1 targ v(yk10) val={vdd / 2} fall=1
.meas tran kit_rise_100f trig v(up) val={vdd / 2} rise=1 targ v(yk100) val={vdd / 2} rise=1
.meas tran kit_fall_100f trig v(up) val={vdd / 2} fall=1 targ v(yk100) val={vdd / 2} fall=1
.meas tran kit_worst_10f_ns param='1e9 * max(kit_rise_10f, kit_fall_10f)'
.meas tran kit_worst_100f_ns param='1e9 * max(kit_rise_100f, kit_fall_100f)'

.end

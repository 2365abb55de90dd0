* isoand_x1 delay and drive: A and ISO from sg13g2_buf_1 on a 0.1 ns ramp, 10 fF and 100 fF, extracted netlist

* Each arc has its own driver and cell, so that no driver sees two loads. A is the data arc with ISO low, ISO the
* clamp arc with A high. Delays run from the cell's pin at VDD / 2 to X at VDD / 2; slews are 20 % to 80 %.
* sg13g2_nor2b_1 with B_N on A is the nearest kit cell, Y = A & !ISO, in the same bench.
.param slew = 0.1n
* The slew is the 20 to 80 % time, so the full ramp is 0.1 ns / 0.6.
.param ramp = {slew / 0.6}
.param t_rise = 1n
.param t_fall = 11n
.param stop = 21n

* SUPPLIES AND INPUTS
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vup up 0 pwl(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)

* A ARC, ISO LOW
Xba10 a10 up VDD VSS sg13g2_buf_1
Xa10 xa10 a10 VSS VDD VSS isoand_x1
Ca10 xa10 0 10f
Xba100 a100 up VDD VSS sg13g2_buf_1
Xa100 xa100 a100 VSS VDD VSS isoand_x1
Ca100 xa100 0 100f

* ISO ARC, A HIGH
Xbi10 i10 up VDD VSS sg13g2_buf_1
Xi10 xi10 VDD i10 VDD VSS isoand_x1
Ci10 xi10 0 10f
Xbi100 i100 up VDD VSS sg13g2_buf_1
Xi100 xi100 VDD i100 VDD VSS isoand_x1
Ci100 xi100 0 100f

* KIT CELL, THE SAME ARCS
Xka10b ka10 up VDD VSS sg13g2_buf_1
Xka10 yka10 VSS ka10 VDD VSS sg13g2_nor2b_1
Cka10 yka10 0 10f
Xka100b ka100 up VDD VSS sg13g2_buf_1
Xka100 yka100 VSS ka100 VDD VSS sg13g2_nor2b_1
Cka100 yka100 0 100f
Xki10b ki10 up VDD VSS sg13g2_buf_1
Xki10 yki10 ki10 VDD VDD VSS sg13g2_nor2b_1
Cki10 yki10 0 10f
Xki100b ki100 up VDD VSS sg13g2_buf_1
Xki100 yki100 ki100 VDD VDD VSS sg13g2_nor2b_1
Cki100 yki100 0 100f

.tran 1p {stop}

* ISOAND_X1
.meas tran a_rise_10f trig v(a10) val={vdd / 2} rise=1 targ v(xa10) val={vdd / 2} rise=1
.meas tran a_fall_10f trig v(a10) val={vdd / 2} fall=1 targ v(xa10) val={vdd / 2} fall=1
.meas tran a_rise_100f trig v(a100) val={vdd / 2} rise=1 targ v(xa100) val={vdd / 2} rise=1
.meas tran a_fall_100f trig v(a100) val={vdd / 2} fall=1 targ v(xa100) val={vdd / 2} fall=1
.meas tran iso_fall_10f trig v(i10) val={vdd / 2} rise=1 targ v(xi10) val={vdd / 2} fall=1
.meas tran iso_rise_10f trig v(i10) val={vdd / 2} fall=1 targ v(xi10) val={vdd / 2} rise=1
.meas tran iso_fall_100f trig v(i100) val={vdd / 2} rise=1 targ v(xi100) val={vdd / 2} fall=1
.meas tran iso_rise_100f trig v(i100) val={vdd / 2} fall=1 targ v(xi100) val={vdd / 2} rise=1
.meas tran worst_10f_ns param='1e9 * max(max(a_rise_10f, a_fall_10f), max(iso_rise_10f, iso_fall_10f))'
.meas tran worst_100f_ns param='1e9 * max(max(a_rise_100f, a_fall_100f), max(iso_rise_100f, iso_fall_100f))'

* INPUT SLEW AT THE PINS, FOR THE LIBERTY AT THE SAME POINT
.meas tran a_slew_rise trig v(a10) val={0.2 * vdd} rise=1 targ v(a10) val={0.8 * vdd} rise=1
.meas tran a_slew_fall trig v(a10) val={0.8 * vdd} fall=1 targ v(a10) val={0.2 * vdd} fall=1
.meas tran a_slew_rise_ns param='1e9 * a_slew_rise'
.meas tran a_slew_fall_ns param='1e9 * a_slew_fall'
.meas tran iso_slew_rise trig v(i10) val={0.2 * vdd} rise=1 targ v(i10) val={0.8 * vdd} rise=1
.meas tran iso_slew_fall trig v(i10) val={0.8 * vdd} fall=1 targ v(i10) val={0.2 * vdd} fall=1
.meas tran iso_slew_rise_ns param='1e9 * iso_slew_rise'
.meas tran iso_slew_fall_ns param='1e9 * iso_slew_fall'

* SG13G2_NOR2B_1
.meas tran kit_a_rise_10f trig v(ka10) val={vdd / 2} rise=1 targ v(yka10) val={vdd / 2} rise=1
.meas tran kit_a_fall_10f trig v(ka10) val={vdd / 2} fall=1 targ v(yka10) val={vdd / 2} fall=1
.meas tran kit_a_rise_100f trig v(ka100) val={vdd / 2} rise=1 targ v(yka100) val={vdd / 2} rise=1
.meas tran kit_a_fall_100f trig v(ka100) val={vdd / 2} fall=1 targ v(yka100) val={vdd / 2} fall=1
.meas tran kit_iso_fall_10f trig v(ki10) val={vdd / 2} rise=1 targ v(yki10) val={vdd / 2} fall=1
.meas tran kit_iso_rise_10f trig v(ki10) val={vdd / 2} fall=1 targ v(yki10) val={vdd / 2} rise=1
.meas tran kit_iso_fall_100f trig v(ki100) val={vdd / 2} rise=1 targ v(yki100) val={vdd / 2} fall=1
.meas tran kit_iso_rise_100f trig v(ki100) val={vdd / 2} fall=1 targ v(yki100) val={vdd / 2} rise=1
.meas tran kit_worst_10f_ns param='1e9 * max(max(kit_a_rise_10f, kit_a_fall_10f), max(kit_iso_rise_10f, kit_iso_fall_10f))'
.meas tran kit_worst_100f_ns param='1e9 * max(max(kit_a_rise_100f, kit_a_fall_100f), max(kit_iso_rise_100f, kit_iso_fall_100f))'

.end

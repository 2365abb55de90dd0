* lsup_x1 delay, drive, history, static current and energy: A from sg13g2_buf_1 on a 0.1 ns ramp, extracted netlist

* Delays run from A at VDD / 2 to X at VDDH / 2; slews are 20 % to 80 %. Every cell has its own driver and its
* own VDDH source. The cells start from their DC operating point, which is the settled state:
*   r10 and f10 (10 fF) take one edge from the settled state at t_one and the opposite edge 10 ns later;
*   r100 and f100 (100 fF) take one edge only, since the first core's rise there takes longer than 10 ns;
*   e10 (10 fF) runs a 50 MHz square wave, and its energy is read over the second and third cycles.
* The VDDH currents at t = 0 are those of the two static states, r10 with A low and f10 with A high.
* sg13g2_buf_1, the nearest kit cell, takes the same inputs and loads on VDD.
.param slew = 0.1n
* The slew is the 20 to 80 % time, so the full ramp is 0.1 ns / 0.6.
.param ramp = {slew / 0.6}
.param t_one = 1n
.param t_two = 11n
.param period = 20n
.param cycles_from = {t_one + period - 0.5n}
.param cycles_to = {cycles_from + 2 * period}
.param stop = {cycles_to + 0.5n}

* SUPPLIES AND INPUTS
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vup up 0 pwl(0 0 {t_one} 0 {t_one + ramp} {vdd} {t_two} {vdd} {t_two + ramp} 0)
Vdn dn 0 pwl(0 {vdd} {t_one} {vdd} {t_one + ramp} 0 {t_two} 0 {t_two + ramp} {vdd})
Vstep_up step_up 0 pwl(0 0 {t_one} 0 {t_one + ramp} {vdd})
Vstep_dn step_dn 0 pwl(0 {vdd} {t_one} {vdd} {t_one + ramp} 0)
Vclock clock 0 pulse(0 {vdd} {t_one} {ramp} {ramp} {period / 2 - ramp} {period})

* LSUP_X1
Xbr10 ar10 up VDD VSS sg13g2_buf_1
Vhr10 hr10 0 {vddh}
Xr10 xr10 ar10 VDD hr10 VSS lsup_x1
Cr10 xr10 0 10f
Xbf10 af10 dn VDD VSS sg13g2_buf_1
Vhf10 hf10 0 {vddh}
Xf10 xf10 af10 VDD hf10 VSS lsup_x1
Cf10 xf10 0 10f
Xbr100 ar100 step_up VDD VSS sg13g2_buf_1
Vhr100 hr100 0 {vddh}
Xr100 xr100 ar100 VDD hr100 VSS lsup_x1
Cr100 xr100 0 100f
Xbf100 af100 step_dn VDD VSS sg13g2_buf_1
Vhf100 hf100 0 {vddh}
Xf100 xf100 af100 VDD hf100 VSS lsup_x1
Cf100 xf100 0 100f
Xbe10 ae10 clock VDD VSS sg13g2_buf_1
Vhe10 he10 0 {vddh}
Xe10 xe10 ae10 VDD he10 VSS lsup_x1
Ce10 xe10 0 10f

* SG13G2_BUF_1, EACH ON ITS OWN VDD SOURCE
Xkbr10 kar10 up VDD VSS sg13g2_buf_1
Vkr10 kr10 0 {vdd}
Xkr10 kxr10 kar10 kr10 VSS sg13g2_buf_1
Ckr10 kxr10 0 10f
Xkbf10 kaf10 dn VDD VSS sg13g2_buf_1
Vkf10 kf10 0 {vdd}
Xkf10 kxf10 kaf10 kf10 VSS sg13g2_buf_1
Ckf10 kxf10 0 10f
Xkbr100 kar100 step_up VDD VSS sg13g2_buf_1
Xkr100 kxr100 kar100 VDD VSS sg13g2_buf_1
Ckr100 kxr100 0 100f
Xkbf100 kaf100 step_dn VDD VSS sg13g2_buf_1
Xkf100 kxf100 kaf100 VDD VSS sg13g2_buf_1
Ckf100 kxf100 0 100f
Xkbe10 kae10 clock VDD VSS sg13g2_buf_1
Vke10 ke10 0 {vdd}
Xke10 kxe10 kae10 ke10 VSS sg13g2_buf_1
Cke10 kxe10 0 10f

.tran 10p {stop}

* DELAYS FROM THE SETTLED STATE, 10 FF AND 100 FF
.meas tran rise_10f trig v(ar10) val={vdd / 2} rise=1 targ v(xr10) val={vddh / 2} rise=1
.meas tran fall_10f trig v(af10) val={vdd / 2} fall=1 targ v(xf10) val={vddh / 2} fall=1
.meas tran rise_100f trig v(ar100) val={vdd / 2} rise=1 targ v(xr100) val={vddh / 2} rise=1
.meas tran fall_100f trig v(af100) val={vdd / 2} fall=1 targ v(xf100) val={vddh / 2} fall=1
.meas tran worst_10f_ns param='1e9 * max(rise_10f, fall_10f)'
.meas tran worst_100f_ns param='1e9 * max(rise_100f, fall_100f)'

* INPUT SLEW AT THE PIN, FOR THE LIBERTY AT THE SAME POINT
.meas tran slew_rise trig v(ar10) val={0.2 * vdd} rise=1 targ v(ar10) val={0.8 * vdd} rise=1
.meas tran slew_fall trig v(af10) val={0.8 * vdd} fall=1 targ v(af10) val={0.2 * vdd} fall=1
.meas tran slew_rise_ns param='1e9 * slew_rise'
.meas tran slew_fall_ns param='1e9 * slew_fall'

* HISTORY: EACH EDGE 10 NS AFTER THE OPPOSITE ONE, AGAINST THE SAME EDGE FROM THE SETTLED STATE
.meas tran fall_after trig v(ar10) val={vdd / 2} fall=1 targ v(xr10) val={vddh / 2} fall=1
.meas tran rise_after trig v(af10) val={vdd / 2} rise=1 targ v(xf10) val={vddh / 2} rise=1
.meas tran history_pct param='100 * max(abs(rise_after - rise_10f) / rise_10f, abs(fall_after - fall_10f) / fall_10f)'

* STATIC VDDH CURRENT OF THE TWO STATES, AT THE OPERATING POINT
.meas tran iddh_low find par('-i(Vhr10)') at=0
.meas tran iddh_high find par('-i(Vhf10)') at=0
.meas tran iddh_low_na param='1e9 * iddh_low'
.meas tran iddh_high_na param='1e9 * iddh_high'
.meas tran iddh_static_na param='max(iddh_low_na, iddh_high_na)'

* VDDH ENERGY OF ONE 50 MHZ CYCLE, THE MEAN OF THE SECOND AND THIRD
.meas tran charge_cycles integ par('-i(Vhe10)') from={cycles_from} to={cycles_to}
.meas tran energy_pj param='1e12 * charge_cycles * vddh / 2'

* SG13G2_BUF_1
.meas tran kit_rise_10f trig v(kar10) val={vdd / 2} rise=1 targ v(kxr10) val={vdd / 2} rise=1
.meas tran kit_fall_10f trig v(kaf10) val={vdd / 2} fall=1 targ v(kxf10) val={vdd / 2} fall=1
.meas tran kit_rise_100f trig v(kar100) val={vdd / 2} rise=1 targ v(kxr100) val={vdd / 2} rise=1
.meas tran kit_fall_100f trig v(kaf100) val={vdd / 2} fall=1 targ v(kxf100) val={vdd / 2} fall=1
.meas tran kit_worst_10f_ns param='1e9 * max(kit_rise_10f, kit_fall_10f)'
.meas tran kit_worst_100f_ns param='1e9 * max(kit_rise_100f, kit_fall_100f)'
.meas tran kit_fall_after trig v(kar10) val={vdd / 2} fall=1 targ v(kxr10) val={vdd / 2} fall=1
.meas tran kit_rise_after trig v(kaf10) val={vdd / 2} rise=1 targ v(kxf10) val={vdd / 2} rise=1
.meas tran kit_history_pct param='100 * max(abs(kit_rise_after - kit_rise_10f) / kit_rise_10f, abs(kit_fall_after - kit_fall_10f) / kit_fall_10f)'
.meas tran kit_idd_low find par('-i(Vkr10)') at=0
.meas tran kit_idd_high find par('-i(Vkf10)') at=0
.meas tran kit_idd_static_na param='1e9 * max(kit_idd_low, kit_idd_high)'
.meas tran kit_charge_cycles integ par('-i(Vke10)') from={cycles_from} to={cycles_to}
.meas tran kit_energy_pj param='1e12 * kit_charge_cycles * vdd / 2'

.end

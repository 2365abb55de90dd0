* lsupprot_x1 switching from the settled state at one supply pair, extracted netlist, 0.1 ns input slew, 10 fF load

* Two cells start from their DC operating points, r with A low and f with A high, and each takes one edge of A at
* t_edge. switched is 1 when X of r has passed 90 % of VDDH and X of f has passed 10 % of it, 10 ns after A's
* edge, and 0 otherwise. Each cell has its own VDDH source, read at rest (t = 0) and at the judging time. Where an
* edge never comes, its delay measure fails; the bench lists those in may_fail.
.param slew = 0.1n
* The slew is the 20 to 80 % time, so the full ramp is 0.1 ns / 0.6.
.param ramp = {slew / 0.6}
.param t_edge = 1n
.param window = 10n
.param t_judge = {t_edge + ramp / 2 + window}
.param stop = {t_judge + 0.1n}

* SUPPLIES AND INPUTS
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vhr hr 0 {vddh}
Vhf hf 0 {vddh}
Vup up 0 pwl(0 0 {t_edge} 0 {t_edge + ramp} {vdd})
Vdn dn 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge + ramp} 0)

* CELLS AND LOADS
Xr xr up VDD hr VSS lsupprot_x1
Cr xr 0 10f
Xf xf dn VDD hf VSS lsupprot_x1
Cf xf 0 10f

.tran 10p {stop}

* FUNCTION WITHIN 10 NS
.meas tran x_rise_v find v(xr) at={t_judge}
.meas tran x_fall_v find v(xf) at={t_judge}
.meas tran switched param='(x_rise_v > 0.9 * vddh) * (x_fall_v < 0.1 * vddh)'

* VDDH CURRENT AT REST AND AT THE JUDGING TIME
.meas tran i_low find par('-i(Vhr)') at=0
.meas tran i_high find par('-i(Vhf)') at=0
.meas tran i_rise_end find par('-i(Vhr)') at={t_judge}
.meas tran i_fall_end find par('-i(Vhf)') at={t_judge}

* DELAYS, WHERE THE EDGE COMES
.meas tran delay_rise trig v(up) val={vdd / 2} rise=1 targ v(xr) val={vddh / 2} rise=1
.meas tran delay_fall trig v(dn) val={vdd / 2} fall=1 targ v(xf) val={vddh / 2} fall=1

.end

* lsupprot_x1 VDDH current with VDD ramped down to 0 V, held and ramped up again, VDDH on, A at 0 V, 10 fF load

* Each ramp takes 10 us and the hold 20 us. At that rate the few fF between VDD and VDDH inside the cell draw
* about 1 nA of displacement current, well under the 100 nA limit.
.param ramp = 10u
.param hold = 20u
.param settle = 5u
.param load = 10f
.param down_start = {settle}
.param down_end = {down_start + ramp}
.param up_start = {down_end + hold}
.param up_end = {up_start + ramp}
.param stop = {up_end + settle}

* SUPPLIES AND INPUT
Vvdd VDD 0 pwl(0 {vdd} {down_start} {vdd} {down_end} 0 {up_start} 0 {up_end} {vdd})
Vvddh VDDH 0 {vddh}
Vvss VSS 0 0
Va A 0 0

* CELL AND LOAD
Xdut X A VDD VDDH VSS lsupprot_x1
Cload X 0 {load}

* Start X and both latches in the state that A low sets. Without these hints the operating point falls back from
* gmin and source stepping to a transient at the typical corner.
.nodeset v(X)=0 v(xdut.u1)={vddh} v(xdut.e1)={vddh} v(xdut.u2)={vdd + 0.9} v(xdut.e2)={vdd + 0.9}

.tran 20n {stop} 0 100n

* VDDH CURRENT
.meas tran iddh_down_na avg par('-i(Vvddh) * 1e9') from={down_start} to={down_end}
.meas tran iddh_off_na avg par('-i(Vvddh) * 1e9') from={down_end} to={up_start}
.meas tran iddh_up_na avg par('-i(Vvddh) * 1e9') from={up_start} to={up_end}
.meas tran iddh_na param='max(abs(iddh_off_na), max(abs(iddh_down_na), abs(iddh_up_na)))'
.meas tran iddh_hold_end_na find par('-i(Vvddh) * 1e9') at={up_start}

* OUTPUT DURING THE HOLD
.meas tran x_hold_v find v(X) at={up_start}

.end

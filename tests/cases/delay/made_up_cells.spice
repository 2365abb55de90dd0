* Made-up cells for the delay benches' tests: ideal switches with set resistances, no devices.
*
* Each output is pulled up or down by a behavioural conductance, switched sharply where the input crosses half its
* swing, so that a delay from that crossing to X at half its swing is ln 2 x R x C of the load. The values come
* from global parameters case_*, which the test sets, so that one file serves each order of the values.
*
* The up-shifter has a memory: h follows A / VDD with a 500 ns time constant. The pull-up resistance is
* rup x (1 + kup x h) and the pull-down one rdown x (1 + kdown x (1 - h)), so an edge from the settled state sees
* rup or rdown, and an edge 10 ns after the opposite one sees (1 + k x exp(-10 ns / 500 ns)) times more. A
* conductance from VDDH to VSS of case_gleak_low with A low and case_gleak_high with A high sets the static
* current.

.subckt lsup_x1 X A VDD VDDH VSS
Bon on 0 V = 0.5 * (1 + tanh((v(A) - v(VDD) / 2) / 0.002))
Bh_in h_in 0 V = v(A) / v(VDD)
Rh h_in h 500k
Ch h 0 1p
Bup VDDH X I = v(on) * v(VDDH, X) / ({case_rup} * (1 + {case_kup} * v(h)))
Bdown X VSS I = (1 - v(on)) * v(X, VSS) / ({case_rdown} * (1 + {case_kdown} * (1 - v(h))))
Bleak VDDH VSS I = v(VDDH, VSS) * ({case_gleak_low} * (1 - v(on)) + {case_gleak_high} * v(on))
.ends

* Two pull-downs, one for each input, so that the A arc and the ISO arc can differ; one pull-up.
.subckt isoand_x1 X A ISO VDD VSS
Ba a_on 0 V = 0.5 * (1 + tanh((v(A) - v(VDD) / 2) / 0.002))
Bi iso_on 0 V = 0.5 * (1 + tanh((v(ISO) - v(VDD) / 2) / 0.002))
Bup VDD X I = v(a_on) * (1 - v(iso_on)) * v(VDD, X) / {case_rup}
Bdown_a X VSS I = (1 - v(a_on)) * v(X, VSS) / {case_rdown_a}
Bdown_iso X VSS I = v(iso_on) * v(X, VSS) / {case_rdown_iso}
.ends

* A swings to VDDH, so the switch is at VDDH / 2.
.subckt lsdn_x1 X A VDD VSS
Bon on 0 V = 0.5 * (1 + tanh((v(A) - {vddh} / 2) / 0.002))
Bup VDD X I = v(on) * v(VDD, X) / {case_rup}
Bdown X VSS I = (1 - v(on)) * v(X, VSS) / {case_rdown}
.ends

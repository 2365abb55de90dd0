lsup_x1
=======

lsup_x1 shifts A from the VDD domain to X on VDDH (X = A). It is the first cell with thick-oxide devices and with
VDDH, and it is drawn two rows tall on the VDDH island template. One protected cross-coupled stage is followed by a
stacked output, so no full-swing VDDH node drives a thick gate whose source or body sits on the other rail.

.. list-table::
   :header-rows: 1

   * - device
     - function
     - type
     - W / L (um)
   * - MNI, MPI
     - input inverter, makes an on VDD
     - thin
     - 0.55 / 0.13, 0.84 / 0.13
   * - MN1, MN2
     - leg pull-downs (A, an)
     - thin
     - 1.08 / 0.13
   * - MNP1, MNP2
     - NMOS protection, gate on VDD
     - sg13_hv_nmos
     - 0.8 / 0.6
   * - MPP1, MPP2
     - PMOS protection, gate on VDD, body on VDDH
     - sg13_hv_pmos
     - 1.2 / 0.5
   * - MPC1, MPC2
     - cross-coupled latch PMOS on VDDH
     - sg13_hv_pmos
     - 0.3 / 0.7
   * - MPO1, MPO2
     - output pull-up, gate on u1
     - sg13_hv_pmos
     - 1.2 / 0.5 each
   * - MPOP1, MPOP2
     - output PMOS protection, gate on VDD
     - sg13_hv_pmos
     - 1.2 / 0.5 each
   * - MNOP
     - output NMOS protection, gate on VDD
     - sg13_hv_nmos
     - 1.6 / 0.6 (2 fingers)
   * - MNO
     - output pull-down, gate on an
     - thin
     - 0.8 / 0.13

The legs were sized at slow_1p08V_3p00V_125C, where the thick protection NMOS sets the leg current (13.1 uA against
236 uA for the thin device alone). doc/lsup_x1_sizing.rst gives those figures and a run with both devices of each
leg at half width, which still switches.

Layout
------

The cell is 21 sites wide and two rows tall (10.08 um x 7.56 um, 76.2 um2), with VSS on both outer rails and VDD
on the middle rail. The VDDH island holds every thick PMOS in two strips, one below and one above the middle rail,
in columns from the left: l or r, MPP, u1 or u2, MPC, VDDH, MPO, MPOP, X. MNP1 and MNP2 sit in the outer bands
below and above the MPP column on the same poly line, which is contacted to the middle rail between the strips, and
MNOP's first finger shares the MPOP line in the same way. The thin devices and their VDD NWell are at the left
end. The cross-coupling, an, do and the two halves of X cross the middle rail on Metal2.

.. list-table::
   :header-rows: 1

   * - item
     - drawn (um)
     - limit (um)
   * - island to the left and right cell edges
     - 3.28, 2.23
     - 2.10
   * - island to the cell's own VDD NWell
     - 2.04
     - 1.80
   * - island to the outer VSS taps
     - 1.85
     - 0.24
   * - ThickGateOx to the outer rail lines
     - 0.43
     - 0.43

VDDH enters on a Metal2 pin over the VDDH source column, which sits on the routing track at x = 5.76 um, and an N+
tap above the upper strip ties the island to it. tests/test_island.py checks the island distances against a hand
calculation and against the template.

The figure to beat was 55 um2 and the plan's estimate 65 um2. The cell is larger because the island must keep 1.80
um from the VDD NWell of the input inverter on the left and 2.10 um from the right edge, and most of the right zone
is empty. The kit's sg13g2_LevelUp, which is not a row cell and has no protection, is 95 um2.

Timing and power
----------------

The typical Liberty (``make lib`` of this commit) gives, at 0.1 ns input slew and 10 fF:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - rise delay, fall delay
     - 6.88 ns, 7.88 ns
   * - rise slew, fall slew
     - 2.95 ns, 5.80 ns
   * - internal energy from VDDH, rise and fall
     - 0.25 pJ, 2.09 pJ
   * - input capacitance of A
     - 4.4 fF
   * - leakage, mean of both states
     - 174 pW

These are poor for a level shifter, and the cause is the protected high side. The PMOS protection device holds u1
and u2 above VDD + |Vtp|, and with its body on VDDH its threshold rises from about 0.65 V to about 1.05 V at the
typical corner. The latch PMOS and MPO then see only about 1 V from gate to source while the latch moves. X rises
as fast as MPO can charge it with that drive, and the latch finishes its flip only after the weak MPC charges the
released leg through the protection device, which takes up to about 13 ns at the slow corner. Once settled, u1 sits
lower (about 1.8 V at the typical corner, held only by leakage), so on the next fall MPO is strongly on and fights
MNO and MNOP until MPC1 has pulled u1 back up. That fight sets the fall delay and takes most of the VDDH energy.
Every edge is characterised from the settled state, as the sign-off simulates it. u1 goes on drifting long after the
latch has flipped, so an edge stays faster than the tables after rests far longer than 13 ns, and hold analysis with
the tables is optimistic.

Supply pairs
------------

tests/test_skew.py runs lsup_x1 at the two skewed supply pairs of case C2 on the extracted netlist. At VDD
1.08 V with VDDH 3.6 V it switches at every process (rise 2.1 ns to 3.3 ns, fall 3.0 ns to 7.1 ns). At VDD 1.32 V
with VDDH 3.0 V it does not switch at the typical and fast processes: u1 falls only to about 2.4 V, the latch PMOS
on the other side stays below threshold, and 3.8 uA to 9.7 uA flow from VDDH. At the slow process it switches in
20 ns at 125 C; at -40 C its rise stalls far beyond that. These two runs are listed misses in the test and in
signoff/pending (case:C2), and doc/design_review.rst records the finding.

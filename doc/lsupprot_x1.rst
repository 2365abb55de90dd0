lsupprot_x1
===========

lsupprot_x1 shifts A from the VDD domain to X on VDDH (X = A) in two stages. The first stage is lsup_x1's protected
cross-coupled PMOS latch. The second stage is driven from both sides: thick PMOS on VDDH take the first stage's
latch nodes, and the input's thin pull-downs pull its low side through their own protection devices. Its node e1
gates the output pull-up of the stacked output. doc/design_review.rst (D24 to D29) gives the reasons for this form
in place of the report's second stage, which needs NMOS with their body off VSS.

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
     - pull-downs of both stages (A, an)
     - thin
     - 1.08 / 0.13
   * - MNP1, MNP2
     - first stage NMOS protection, gate on VDD
     - sg13_hv_nmos
     - 0.8 / 0.6
   * - MPP1, MPP2
     - first stage PMOS protection, gate on VDD
     - sg13_hv_pmos
     - 1.2 / 0.5
   * - MPC1, MPC2
     - cross-coupled latch PMOS on VDDH
     - sg13_hv_pmos
     - 0.3 / 0.7
   * - MPS1, MPS2
     - second stage pull-ups, gates on u2 and u1
     - sg13_hv_pmos
     - 0.3 / 0.5
   * - MPP3, MPP4
     - second stage PMOS protection, gate on VDD
     - sg13_hv_pmos
     - 1.2 / 0.5
   * - MNP3, MNP4
     - second stage NMOS protection into d1 and d2, gate on VDD
     - sg13_hv_nmos
     - 0.8 / 0.6
   * - MPO1, MPO2
     - output pull-up, gate on e1
     - sg13_hv_pmos
     - 1.2 / 0.5 each
   * - MPOP1, MPOP2, MNOP, MNO
     - output protection and pull-down, as in lsup_x1
     - thick, thin
     - as in lsup_x1

When A rises, MN1 pulls u1 down through MNP1 and MPP1, MPS2 turns on and lifts e2, and MN1 also pulls e1 down
through MNP3 and MPP3 against MPS1, which stays on until the first stage has lifted u2. X therefore rises about as
late as the first stage finishes its flip. When A falls, MN2 pulls u2 down, MPS1 turns on at once and lifts e1,
and MPO turns off while MNO pulls X down, so the fall no longer waits for the weak latch PMOS as in lsup_x1. Every
node that swings the full VDDH (l, r, m1, m2 and X) reaches only protection devices, whose gates sit on VDD.

Layout
------

The cell is 26 sites wide and two rows tall (12.48 um x 7.56 um, 94.35 um2) on the same template as lsup_x1, with
the thin devices and their VDD NWell at the left end. Each island strip holds both stages and then, on its own
diffusion, the output stack. From the left: L or R, MPP, U, MPC, VDDH, MPS, E, MPP3 or MPP4, M, then VDDH, MPO,
MPOP and X. MNP1 to MNP4 sit in the outer bands on the poly lines of MPP and MPP3 or MPP4, which are contacted to
the middle rail between the strips, and MNOP's first finger shares the MPOP line as in lsup_x1. d1 and d2 run along
the foot and the head of the outer bands. e1 reaches the MPO line on Metal2 below the lower strip. VDDH enters on
the Metal2 pin at x = 5.76 um, and the output stack's VDDH column joins it on plain Metal2, so the LEF has one VDDH
pin rectangle.

The width is set by the island's 2.10 um inset from the right edge. The island ends at x = 10.18 um, so the cell
needs 25.6 sites and takes 26, which leaves 2.30 um on the right. The island keeps 3.28 um from the left edge and 2.04 um from the cell's own VDD NWell (tests/test_island.py runs every island check on both
up-shifters).

Beside lsup_x1
--------------

Timing, energy and leakage come from the Liberty of `make lib` at this commit, read at 0.1 ns input slew and 10 fF.
Stress and VDDH,max come from `python -m iclevelshift.stress CELL --corner CORNER` on the extracted netlists
(build/stress). The sign-off's own stress benches gave the same headroom figures.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - lsup_x1
     - lsupprot_x1
   * - area
     -
     - 76.20 um2 (21 sites)
     - 94.35 um2 (26 sites)
   * - rise delay, fall delay
     - typ
     - 6.88 ns, 7.89 ns
     - 8.63 ns, 4.45 ns
   * -
     - slow
     - 8.33 ns, 11.15 ns
     - 10.15 ns, 6.90 ns
   * -
     - fast
     - 3.33 ns, 2.63 ns
     - 4.16 ns, 0.77 ns
   * - rise slew, fall slew
     - typ
     - 2.95 ns, 5.80 ns
     - 3.01 ns, 3.89 ns
   * - internal energy from VDDH, rise and fall
     - typ
     - 0.25 pJ, 2.09 pJ
     - 0.54 pJ, 1.43 pJ
   * - leakage, mean of both states
     - typ, slow, fast
     - 0.174 nW, 0.928 nW, 0.359 nW
     - 0.175 nW, 0.988 nW, 0.359 nW
   * - stress headroom with both supplies up
     - typ, slow, fast
     - 0.350 V, 0.479 V, 0.228 V
     - 0.350 V, 0.479 V, 0.228 V
   * - worst device
     - every corner
     - thin input inverter, \|Vgs\|
     - thin input inverter, \|Vgs\|
   * - VDDH,max to first order
     - typ, slow, fast
     - 4.500 V, 4.380 V, 4.620 V
     - 4.500 V, 4.380 V, 4.620 V
   * - worst stress simulated at VDDH,max
     - typ, slow, fast
     - 3.315 V, 3.311 V, 3.320 V
     - 3.316 V, 3.312 V, 3.320 V
   * - bound error (0.25 V at most)
     - typ, slow, fast
     - 0.140 V, 0.161 V, 0.300 V
     - 0.140 V, 0.161 V, 0.291 V

Both miss the bound error at the fast corner, where the extension of the bound overshoots a node held by a few fA
(doc/design_review.rst, D31). The two cells share their worst device, the thin input inverter driven by sg13g2_buf_1 at 10 ps, and their
VDDH,max, because in both the VDD-gated thick devices bind (VDDH - VDD from gate to body). The simulated stress at
VDDH,max lies 10 mV to 20 mV above the first-order 3.3 V, from edge coupling onto the full-swing nodes.

lsupprot_x1 falls 1.6 to 3.4 times faster than lsup_x1 and takes less VDDH energy on the fall, and rises 22 % to
25 % later. Its area is 24 % larger.

The fall energy, delay and slew depend on e1, which is held only by leakage while A is high and sets how hard MPO
fights MNO when A falls. The tables start from the operating point at reltol 1e-5 (e1 at 2.157 V at the fast
corner). e1 goes on drifting lower while A stays high, so at the fast corner a fall after A has been high for a
long time is slower than the tables and draws more energy. At the fast corner, 10 ps and 1 fF, the fall draws
0.89 pJ from that operating point. signoff's own arcs deck for that point runs at reltol 1e-3, where ngspice
stops with e1 at 1.946 V, and the same fall then draws 1.52 pJ. signoff therefore fails the item. The command is
not wrong, because a node held by leakage alone has no well-defined operating point, so the item stands in
signoff/pending as the design's miss (doc/design_review.rst, D30).
tests/test_energy.py repeats both edges at that point at reltol 1e-5 and agrees with the Liberty within 0.3 %.

Supply pairs
------------

tests/test_skew.py runs lsupprot_x1 at the skewed supply pairs of case C2 on the extracted netlist. At VDD 1.08 V
with VDDH 3.6 V it switches at every process (rise 2.6 ns to 4.1 ns, fall 2.1 ns to 5.2 ns). At VDD 1.32 V with
VDDH 3.0 V its first stage misses as lsup_x1's does: it does not switch at the typical and fast processes, and 2.7
uA and 22.6 uA flow from VDDH. At the slow process it switches (rise 25.5 ns, fall 0.65 ns) at 125 C; at -40 C
its rise stalls far beyond that. The two misses are strict expected failures in the test and stand in
signoff/pending under case:C2.

With VDD off
------------

benches/seq_lsupprot_x1.sp holds VDDH on while VDD ramps down, is held at 0 V and ramps up, with A low. The
operating point starts from nodesets of the state that A low sets, because without them ngspice falls back to a
transient operating point at the typical corner. In the sign-off run the VDDH current stays at 1.25 nA at the
slow corner (lsupprot_x1_vdd_off, 100 nA at most). lsupprot_x1_seq_stress misses by 0.20 mV at the typical
corner, as lsup_x1's row does: with VDD at 0 V the protection gates sit at 0 V while their far nodes are at VDDH.

Benches and rules for parts not built yet
=========================================

These rules bind the stress checker and the cells that are still to be drawn. Each is on the pending list until
its part exists.

Stress transients
-----------------

The stress checker runs two sets of transients on the extracted netlist of each cell.

- Operating transients, with both supplies up: every input edge at the smallest and largest slew and load of the
  Liberty grid, ISO asserted and released, and a clock at the match bench's frequency.
- Sequencing transients: VDD ramped down and up while VDDH is on, and VDDH ramped up and down while VDD is on and
  while it is off. With VDD held at 0 V, both edges of every VDDH-level input (ISO of lsupen_x1, A of lsdn_x1 and
  lsdn_x2) are also applied, at the smallest and largest slew and load (case C1 of the design review). With VDD
  off the protection gates sit at 0 V, and such an edge couples straight onto a latch leg that already rests at
  VDDH.

Supply pairs of the up-shifters
-------------------------------

The corners move VDD and VDDH together, but the two are separate supplies. Every up-shifter (lsup_x1,
lsupprot_x1, lsup_x4, lsupclk_x2, lsupen_x1) therefore also gets a function bench and a delay bench at two skewed
pairs, each at the process and temperature of all three corners, and its legs are sized so that the latch flips
with margin at both (case C2). We expected the first pair to be the hard one, because the latch PMOS has about
three times the holding current of the slow corner against the same weak pull-down. The lsup_x1 runs
(tests/test_skew.py) showed the opposite. Its latch PMOS gates swing only down to VDD + |Vtp| of the
PMOS protection device, whose body sits on VDDH, so at VDD 1.32 V with VDDH 3.0 V they keep less than a threshold
of overdrive and the latch does not flip at the typical and fast processes (doc/lsup_x1.rst). The skew benches now
judge switching within 10 ns of A from the settled state; signoff runs them over both pairs and the corners'
temperatures for the switch_range rows (doc/delay.rst).

.. list-table::
   :header-rows: 1

   * - pair
     - VDD
     - VDDH
   * - weak pull-down, strong latch
     - 1.08 V
     - 3.6 V
   * - strong pull-down, weak latch
     - 1.32 V
     - 3.0 V

lsupen_x1 clamp path
--------------------

lsupen_x1's ISO pull-downs (on X and on a latch leg) must act with VDD off, so they cannot sit behind a VDD-gated
protection device. Each gets a thick NMOS in series above it, gated from the bias node that already sits one
threshold below VDDH. That device conducts with VDD off and keeps the full VDDH off the pull-down's drain, which
would otherwise see 3.3 V gate to drain with ISO low and be pushed past its rating when A falls (case C3).

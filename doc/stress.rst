Stress checker
==============

``python -m iclevelshift.stress CELL`` holds every device of a cell to the gate rating of its type. signoff runs it
as a bench command at each corner (stress_isoand_x1, stress_lsup_x1, stress_lsupprot_x1, stress_lsdn_x1) on the netlist and header it hands over;
with ``--corner`` it runs on build/extracted outside signoff. It reads the device list, with model, W, L and
terminals, from the cell's subcircuit, and a line it cannot read, a device type without a rating or a thick
device drawn shorter than its rated length stops it.

.. list-table::
   :header-rows: 1

   * - device type
     - rating of \|Vgs\|, \|Vgd\|, \|Vgb\|
     - rated from L of
   * - sg13_lv_nmos, sg13_lv_pmos
     - 1.65 V
     - any
   * - sg13_hv_nmos
     - 3.3 V
     - 0.6 um
   * - sg13_hv_pmos
     - 3.3 V
     - 0.5 um

The ratings are those of the SG13G2 Process Specification, sections 2.1 to 2.5.

Transients
----------

Every run prints each device's largest \|Vgs\|, \|Vgd\| and \|Vgb\| over the whole run, worked out inside ngspice
from the node voltages, so no waveform file is written or read. A node missing from the run is an ngspice error,
and a device missing from the printed list stops the checker.

- Operating transients: both edges of every input at 10 ps and 1 ns of slew and at the smallest and largest load,
  in every state of the other inputs, with both supplies up. Inputs on VDD are driven by sg13g2_buf_1.
- Sequencing transients, for cells with VDDH: VDD ramped down and up with VDDH on, VDDH ramped down and up with
  VDD on and with VDD off, in 100 ns ramps with 100 ns holds, in every state of the inputs (their drivers follow
  VDD). Edges of VDDH-level inputs with VDD at 0 V (case C1) are not built yet, because no drawn cell has such an
  input. The checker stops on a cell that does.
- Settled sequencing transients (``stress.settled_sequencing_runs``): one supply move a run, VDD down and up with
  VDDH on, VDDH up and down with VDD on and with VDD off, each started from the DC operating point of its first
  supply levels, so a VDD-off phase starts settled instead of from a node still drifting after VDD went down. The
  up-shifter core study uses them (doc/upshifter_study.rst). The checker's own benches keep the runs above until
  the up-shifters are redrawn on the second core.

headroom_v is the smallest rating minus worst stress over the operating transients, seq_headroom_v the same over
the sequencing ones. They are compared unrounded except that a stress within ngspice's vntol (1 uV) past the
rating counts as at the rating. The checker also prints the worst device and writes stress_devices.csv (each
device, pair, worst stress and its run) in its run folder for the datasheets.

Protected nodes
---------------

A protected node is the source of a thick device gated on VDD: above a thin NMOS pull-down (NMOS protection) or
below a thick PMOS whose source is on VDDH (PMOS protection). In each static input state where all devices that
hold the node are off, the checker takes the node's DC voltage (gmin 1e-15 S) and compares it with two bounds.

- The first-order bound, VDD - Vtn,hv(Vsb) or VDD + \|Vtp,hv(Vbs)\|, solved by iteration on thresholds of the
  protection device at its size and body bias (100 nA x W/L at \|Vds\| 0.1 V).
- The extended bound, which adds S x log10(Icrit / Ihold) + DIBL x (Vds - 0.1 V), with S and DIBL from the same
  device's sweeps and Ihold the off current of the holding devices at their bias in the cell.

bound_error_v is the largest distance from the extended bound, bound_first_order_error_v from the first-order one.
The operating points run at reltol 1e-6 and abstol 1e-15, because at ngspice's default reltol of 1e-3 a node held
by a few fA stops up to 0.2 V short of its converged level at the cold corner (D31 of doc/design_review.rst).
iclevelshift/threshold.py does the sweeps, tests/test_threshold.py checks them.

Two thresholds are in use, and they differ. The bounds use the constant-current threshold above. The check of
the sweeps against the process specification's windows (0.63 V to 0.77 V for a 10 um x 0.45 um sg13_hv_nmos,
-0.71 V to -0.59 V for a 10 um x 0.4 um sg13_hv_pmos, typical corner, 27 C) uses the specification's own method,
for which those windows are defined (SG13G2 Process Specification, Attachment A, A.a2): \|Vds\| 0.1 V, Vbs 0,
the gate intercept of the steepest tangent of the transfer curve, found by linear regression over 10 mV either
side of the steepest point, less \|Vds\| / 2. ``threshold.window_check`` extracts it from the same sweep as the
constant-current threshold. In the run of tests/test_threshold.py:

.. list-table::
   :header-rows: 1

   * - device
     - 100 nA x W/L
     - A.a2
     - window
   * - sg13_hv_nmos 10 um x 0.45 um
     - 0.6175 V
     - 0.7008 V
     - 0.63 V to 0.77 V
   * - sg13_hv_pmos 10 um x 0.4 um
     - -0.6351 V
     - -0.6503 V
     - -0.71 V to -0.59 V

The NMOS constant-current threshold lies below the window; that is not a miss, since the window is not defined
for it.

Highest VDDH
------------

For a cell with VDDH the checker also prints vddh_max_v, the highest VDDH at which every device stays within its
rating with VDD up, to first order. Each net is given a range: a rail its level, a VDD-level input or a net on thin
devices only 0 V to VDD, a protected node 0 V to its NMOS bound or its PMOS bound to VDDH, and any other net 0 V
to VDDH. A device's worst \|Vgs\|, \|Vgd\| and \|Vgb\| is the widest gap between the ranges of its terminals.
VDDH,max is found by bisection to 1 mV between VDD and VDD + 6.6 V, with the PMOS bounds solved again at each
step from the thresholds of the protection devices at their body bias. Where VDDH is too low for a PMOS protection
device to conduct, its node is held at VDDH. A cell that is past a rating even with VDDH at VDD stops the checker. The binding device and pair are printed, and
the operating transients are run again at that VDDH, so that the simulated worst stress stands beside the
first-order one.

In lsup_x1 and lsupprot_x1 the binding devices are the VDD-gated thick devices, which see VDDH - VDD from gate to
body or drain, so vddh_max_v is 3.3 V + VDD. The report's own figure, \|VBB\| = Vmax - VDD + Vtn + \|Vtp\|
(On the Design of a Negative Voltage Conversion Circuit, Section II), carries the thresholds of its diode-connected
interstage, which these cells do not have. The latch and output PMOS, gated from nodes held above VDD + \|Vtp\|,
bind only about one threshold higher.

Run of this commit
------------------

``signoff run signoff/iclevelshiftcells.toml --only spec`` gave the following worst figures over the corners where
each row binds.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - isoand_x1_stress
     - 0.204 V
     - 0 V or more
   * - lsup_x1_stress
     - 0.228 V (fast corner)
     - 0 V or more
   * - lsup_x1_seq_stress
     - -0.00019 V (typical corner)
     - 0 V or more
   * - lsup_x1_bound_error
     - 0.300 V (fast corner)
     - 0.25 V at most
   * - lsup_x1_vdd_off
     - 0.79 nA
     - 100 nA at most
   * - lsupprot_x1_stress
     - 0.228 V (fast corner)
     - 0 V or more
   * - lsupprot_x1_seq_stress
     - -0.00020 V (typical corner)
     - 0 V or more
   * - lsupprot_x1_bound_error
     - 0.291 V (fast corner)
     - 0.25 V at most
   * - lsupprot_x1_vdd_off
     - 1.25 nA
     - 100 nA at most

At the typical corner, protected nodes of lsup_x1 sit within 0.14 V of their extended bounds but up to 0.46 V from
their first-order ones. At the fast corner they sit 0.24 V below the first-order bound and 0.30 V above the
extended one, so both up-shifters miss lsup_x1_bound_error and lsupprot_x1_bound_error there (D31 of
doc/design_review.rst).

lsup_x1 misses its sequencing row at the typical corner. With VDD at 0 V the protection devices MPP1 and MNP2 have
their gates at 0 V while l and r sit at VDDH, 0.19 mV above 3.3 V. No rail can protect there, so the row stays in
signoff/pending with this figure.

At the fast corner, where the sequencing row does not bind, ``python -m iclevelshift.stress lsup_x1 --corner
fast_1p32V_3p60V_m40C`` gave headroom_v = 0.228 V and seq_headroom_v = -0.300 V (MNP2 at 3.600 V gate to source).
The operating figure holds with VDD up, and the sequencing figure shows why the library is specified for VDDH up
to 3.3 V while VDD is off.

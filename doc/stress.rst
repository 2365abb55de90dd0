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
- Sequencing transients, for cells with VDDH (``stress.settled_sequencing_runs``): one supply move a run, VDD
  down and up with VDDH on, VDDH up and down with VDD on and with VDD off, in 100 ns ramps with 100 ns holds, in
  every input state (the drivers follow VDD). Each run starts from the DC operating point of its first supply
  levels, so a VDD-off phase starts settled instead of from a node still drifting after VDD went down. The
  up-shifter core study uses the same runs (doc/upshifter_study.rst).
- Sequencing transients, for cells with VDDH-level inputs and no VDDH (lsdn_x1): VDD ramped down and up in every
  input state, and with VDD at 0 V every VDDH-level input switched both ways at the smallest and largest slew and
  load (case C1). A cell with both VDDH and a VDDH-level input stops the checker.

headroom_v is the smallest rating minus worst stress over the operating transients, seq_headroom_v the same over
the sequencing ones. They are compared unrounded except that a stress within ngspice's vntol (1 uV) past the
rating counts as at the rating. The checker also prints the worst device and writes stress_devices.csv (each
device, pair, worst stress and its run) in its run folder for the datasheets.

Protected nodes
---------------

A guard is a thick device gated on VDD or on a net made inside the cell (vb and vn of the second core), and it
protects the end of its channel that is not a port. A diode-connected device is a bias, not a guard, and neither
is a device whose other end is a rail (a keeper or a latch PMOS). The protected node lies above thin NMOS
pull-downs (NMOS protection) or below thick PMOS whose source is on VDDH (PMOS protection), and no other device
may drive it. An inverter output beside an NMOS guard is therefore not a protected node. In each static input
state where the holders that the input switches are off, the checker takes the node's DC voltage (gmin 1e-15 S)
and compares it with two bounds. A holder gated on a bias net (defined under Highest VDDH) is a keeper and stays
on.

- The first-order bound, VG - Vtn,hv(Vsb) or VG + \|Vtp,hv(Vbs)\|, solved by iteration on thresholds of the
  protection device at its size and body bias (100 nA x W/L at \|Vds\| 0.1 V). VG is the DC level of the
  guard's own gate net in that state, and exactly VDD for a guard on VDD.
- The extended bound, which adds S x log10(Icrit / Ihold) + DIBL x (Vds - 0.1 V), with S and DIBL from the same
  device's sweeps and Ihold the current of the holding devices at their bias in the cell, the off current of a
  switched holder and the on current of a keeper.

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
rating with VDD up, to first order. Each net is given a range.

.. list-table::
   :header-rows: 1

   * - net
     - range
   * - rail
     - its level
   * - VDD-level input, or a net with thin devices only on its channel
     - 0 V to VDD
   * - inverter output beside an NMOS guard
     - 0 V to VDD, or to the guard's gate if that is higher
   * - protected node
     - 0 V to its NMOS bound, or its PMOS bound to VDDH
   * - bias net (one that no input can reach through a gate or a channel)
     - its lowest to its highest DC level over the input states
   * - any other net
     - 0 V to VDDH

A device's worst \|Vgs\|, \|Vgd\| and \|Vgb\| is the widest gap between the ranges of its terminals. VDDH is
swept up from VDD in 0.1 V steps to VDD + 6.6 V. At each step the operating points of both input states give the
levels of the bias nets and guard gates, and the bounds are solved again from thresholds at the new body bias,
using the gate level that widens the range (the highest for an NMOS guard, the lowest for a PMOS guard). The
first step past a rating is then halved down to 1 mV. A cell whose guards are all on VDD and that has no bias net
needs no operating points. Where VDDH is too low for a PMOS protection device to conduct, its node is held at
VDDH. A cell that is past a rating even with VDDH at VDD stops the checker. The binding device and pair are
printed, and the operating transients are run again at that VDDH, so that the simulated worst stress stands
beside the first-order one.

In lsup_x1 and lsupprot_x1 the binding devices are the VDD-gated thick devices, which see VDDH - VDD from gate to
body or drain, so vddh_max_v is 3.3 V + VDD. The report's own figure, \|VBB\| = Vmax - VDD + Vtn + \|Vtp\|
(On the Design of a Negative Voltage Conversion Circuit, Section II), carries the thresholds of its diode-connected
interstage, which these cells do not have. The latch and output PMOS, gated from nodes held above VDD + \|Vtp\|,
bind only about one threshold higher.

Run of this commit
------------------

``signoff run signoff/iclevelshiftcells.toml --only spec`` gave the following worst figures over the corners where
each row binds. The sequencing rows are from ``python -m iclevelshift.stress CELL --corner`` on the same extracted
netlists, with the settled runs.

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
     - -0.00013 V (typical corner)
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

lsup_x1 misses its sequencing row at the typical corner. With VDD at 0 V the protection device MPP1 has its gate
at 0 V while l sits at VDDH, 0.13 mV above 3.3 V in the settled run of VDDH rising with VDD off. No rail can
protect there, so the row stays in signoff/pending with this figure. The long waveform that the settled runs
replace gave -0.19 mV, and the operating, bound and VDDH,max figures of both up-shifters are unchanged by the
settled runs and the new guard rules.

At the fast corner, where the sequencing row does not bind, ``python -m iclevelshift.stress lsup_x1 --corner
fast_1p32V_3p60V_m40C`` gave headroom_v = 0.228 V and seq_headroom_v = -0.300 V (MPP1 at 3.600 V gate to source).
The operating figure holds with VDD up, and the sequencing figure shows why the library is specified for VDDH up
to 3.3 V while VDD is off.

Second core
-----------

study/biasgate2.spice, renamed lsup_x1 and checked at the typical corner with ``--netlist-dir``, runs through
every part of the checker. Its guards are MPP1, MPP2 and MPOP on vb and MN1, MN2 and MNO on vn, and its bias nets
are vb, vn and p1 to p3. The protected nodes are u1, u2 and uo, each held by its keeper. an, ab and ad are driven
by their inverters and are not protected.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - headroom_v
     - 0.204 V (MPL2 gate to source)
   * - seq_headroom_v
     - 0.129 V (MN1 gate to drain, VDD rising)
   * - bound_error_v
     - 0.040 V
   * - bound_first_order_error_v
     - 0.210 V
   * - vddh_max_v
     - 3.852 V (MPP1 gate to source, vb at 0.55 V)
   * - vddh_max_simulated_worst_v
     - 3.395 V (MPP1 gate to body)

The first-order ranges take vb at its DC level, but vb falls by up to 95 mV during an input edge, so at
vddh_max_v the simulated worst stress lies 95 mV past the rating. The first core's simulated worst at its
vddh_max_v lies 15 mV past the rating, where r overshoots VDDH during an edge.

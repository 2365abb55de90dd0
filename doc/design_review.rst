Design review
=============

We keep the review of the architecture here as one table. R1 to R13 are the findings of the plan's review, C1 to C3
the cases of the second review of the plan, which were worked by reasoning on the plan and not simulated. A row
names the test or run that covers it, or the pending row that stands for it while its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - A plain cross-coupled lsup_x1 at typ puts 3.3 V on its latch PMOS before anything moves, and the pull-down's
       gate charge takes the low node below VSS.
     - high
     - Every up-shifter gets VDD-gated NMOS and PMOS protection and a stacked output. Down-shifters take A through a
       VDD-gated thick pass device.
     - Stress bench of lsup_x1 at typ, smallest slew (pending cell:lsup_x1, check:stress).
   * - R2
     - lsupprot_x1 at fast with VDD ramped to 0 V sees 3.6 V gate to body.
     - high
     - Stress is split into operating (all corners) and sequencing (typ and slow). The library is specified for
       VDDH up to 3.3 V while VDD is off or ramping.
     - The locked rows \*_seq_stress bind at typ and slow only. Stress bench of lsupprot_x1 at fast (pending
       cell:lsupprot_x1).
   * - R3
     - One-row VDDH cells stacked across a VSS rail put two islands 0.78 um apart (NW.b1).
     - high
     - VDDH cells are two rows tall on CoreSite with SIZE w BY 7.56.
     - tests/test_template.py checks the island against the side neighbours, the rows above and below and the
       outer taps, one 5 nm step in and out. Abutment of the first VDDH cell in every flip (pending cell:lsup_x1).
   * - R4
     - The first single-row windows broke TGO.b, TGO.e, pSD.i1 and pSD.j1 and took the kit's NWell overhang as
       0.24 um.
     - high
     - ThickGateOx keeps 0.43 um from an outer rail line, PMOS and NMOS gates on one poly line keep 0.80 um, the
       island keeps 2.10 um from a side edge in the middle band.
     - tests/test_template.py against a hand calculation, including the 0.30 um overhang of sg13g2_dlhq_1 and
       sg13g2_slgcp_1 as measured. DRC and abutment of the first thick cell (pending cell:lsup_x1).
   * - R5
     - The rule table holds only the 0.62 um NW.c1 and NW.d1, which leave no room for an island PMOS.
     - high
     - The DigiBnd values are read from the NW.c1.dig, NW.d1.dig and NW.e1.dig checks of sg13g2_maximal.drc.
     - tests/test_template.py reads 0.31, 0.31 and 0.24 um from the kit deck and fails on a copy without the checks
       and on a garbled value.
   * - R6
     - A protected node held only by leakage sits 0.33 um past the first-order bound, failing a correct cell.
     - high
     - Bounds are extended by S x log10(Icrit / Ihold) and DIBL x (Vds - 0.1 V), measured on the kit's models.
       gmin is 1e-15 S.
     - Pending check:stress (hand calculation at 84 mV/dec, ratio 2,900, 0.035 V).
   * - R7
     - lsupen_x1's VDDH output drove thin kit gates in the block, and the routed check does not judge voltages.
     - medium
     - lsupen_x1 drives only a VDDH port. The project adds a level check on the routed netlist.
     - Pending check:levels and fault:vddh_into_kit_gate.
   * - R8
     - lsdn_x1 took inputs up to 3.6 V on thick devices rated 3.3 V, and its stress rows skipped fast.
     - medium
     - The down-shifters take A through a VDD-gated pass device, and their stress rows bind at all corners.
     - Stress bench of lsdn_x1 at fast and the level-range unit test (pending cell:lsdn_x1).
   * - R9
     - At slow the thick protection NMOS sets the leg current, so halving only the thin pull-down may not break the
       10 % match.
     - medium
     - Legs are sized at slow on the thick device at its rated length, and the fault halves both devices of a leg.
     - DC run at slow (pending cell:lsup_x1), fault:leg_half_width.
   * - R10
     - CI on a 2-core machine could pass 60 minutes.
     - medium
     - CI prints each stage's time and the core count.
     - .ci/run prints the stage times and ``nproc``. Its run on a clean clone with isoand_x1 alone took 22 s to set
       up, 4 s to test, 3 s to build and 18 s to sign off on 8 cores.
   * - R11
     - lsdn_x1's pass device clips its node below a thin inverter's trip point, so the rise delay is 3 ns to 46 ns.
     - high
     - A Metal1 and Metal2 finger capacitor couples A onto the node past the trip point, and a PMOS keeper restores
       it.
     - Bench of lsdn_x1 at slow and typ with 30 mismatch samples (pending cell:lsdn_x1).
   * - R12
     - lsupen_x1 at typ lifts the ISO-controlled PMOS's channel node above VDDH, 3.35 V to 3.39 V gate to drain.
     - high
     - ISO-controlled devices with an internal node on their channel are gated from a reduced-swing copy of ISO.
     - Stress bench of lsupen_x1 at typ (pending cell:lsupen_x1).
   * - R13
     - A separate double-height site lets pdngen lay VDD on rails where the base rows have VSS.
     - medium
     - Two-row cells declare SITE CoreSite with SIZE w BY 7.56, and no other site exists.
     - The LEF writer declares a two-row cell on CoreSite with SIZE w BY 7.56 (test_two_row_cell in
       tests/test_lef.py). Block floorplan and routed LVS (pending block:central).
   * - C1
     - No stress transient switches a VDDH-level input while VDD is off. With VDD at 0 V the protection gates sit at
       0 V, so a latch leg resting at VDDH already has its protection PMOS at 3.3 V, and an ISO edge coupled
       through the pull-down's gate-drain capacitance lifts the leg further. Operating transients switch ISO only
       with both supplies up, and sequencing transients only ramp supplies, so neither figure sees it.
     - high
     - The sequencing transients also carry both edges of every VDDH-level input (ISO of lsupen_x1, A of the
       down-shifters) with VDD held at 0 V, at the smallest and largest slew and load. This is part of the stress
       checker's bench list in doc/benches.rst.
     - Pending case:C1 and check:stress.
   * - C2
     - The corners move VDD and VDDH together, so no bench runs an up-shifter at low VDD with high VDDH, where the
       latch PMOS holds about three times harder against a pull-down that still has only about 0.4 V of overdrive.
       Each supply is within its own range there, and the Liberty voltage ranges allow the pair.
     - high
     - The three corners stay. Every up-shifter also gets function and delay benches at VDD 1.08 V with VDDH
       3.6 V and at VDD 1.32 V with VDDH 3.0 V, and its legs are sized to switch at both (doc/benches.rst).
     - Pending case:C2 until the first up-shifter is drawn.
   * - C3
     - lsupen_x1's clamp NMOS must pull X low with VDD off, so it cannot sit behind a VDD-gated device and its drain
       is on X. With ISO low its gate is at 0 V, so it has no headroom at 3.3 V, and A falling couples X above
       VDDH. An ISO pull-down on a latch leg has the same fault. Sizing cannot remove it.
     - high
     - A thick NMOS in series above each ISO pull-down, gated from the existing bias node one threshold below VDDH,
       keeps full VDDH off the pull-down's drain and still conducts with VDD off (doc/benches.rst, lsupen_x1).
     - Pending case:C3 and cell:lsupen_x1.

Changes after the plan
----------------------

isoand_x1 was redrawn from an ISO inverter, a NAND and an output inverter (8 sites) to two NOR2 stages (6 sites),
and its nearest kit cell became sg13g2_nor2b_1 in place of sg13g2_and2_1. We worked the cases below on the new
circuit by reading the netlist and the layout. D1 to D5 were run as listed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - D1
     - With ISO asserted and A floating, A's gates must sit only in stacks that ISO cuts, or A draws crowbar current.
     - high
     - The first stage's ISO PMOS is at the VDD end of the pull-up, and its ISO NMOS holds n at 0, so A's NMOS has
       0 V on both sides and A's PMOS no path to VDD.
     - LVS against cells/isoand_x1/isoand_x1.cdl, which fixes the order of the series PMOS. Clamp current bench
       (pending spec:isoand_x1_clamp_current).
   * - D2
     - The first layout's A pin was 0.27 um wide with Metal1 0.20 um beside it, and the router found 3.8 access
       points per placement.
     - medium
     - Every input pin is 0.33 um wide or has 0.30 um of free Metal1 beside it (doc/row_template.rst). A and ISO
       are now 0.47 um and 0.50 um wide.
     - tests/test_pins.py, and the LEF writer stops on a pin that breaks the rule.
   * - D3
     - A 6-site cell must still abut the kit cells and itself in every flip.
     - medium
     - The cell keeps the kit's NWell extent and tap grid.
     - ``signoff run`` drc, abutment and lef, all passing on the 6-site cell.
   * - D4
     - ISO now reaches four gates (0.4225 um2, against 0.1924 um2 before), so a wide isolation enable net carries
       about twice the load per cell.
     - low
     - None. The clamp acts through one stage, and ISO's pin capacitance is in the Liberty for the placer to
       buffer against (5.09 fF against 2.59 fF for A, typical corner).
     - ``signoff run`` arcs, capacitance items at every corner.
   * - D5
     - X rises through two series PMOS, as in sg13g2_nor2b_1, not through one as in sg13g2_and2_1.
     - low
     - The output PMOS are 1.12 um each, the sizes of sg13g2_nor2_1, so X has the drive of the nearest kit cell.
       The typical A to X rise is 147 ps at 0.1 ns and 10 fF, against 159 ps for sg13g2_nor2b_1's B_N path and
       128 ps for sg13g2_and2_1 (doc/isoand_x1.rst).
     - ``signoff run`` arcs, delay and slew items at every corner.
   * - D6
     - Leakage taken from the supplies alone leaves out the gate leakage that a high input draws from its driver.
       At the fast corner with A and ISO high, VDD gives 28 pW and the inputs 282 pW more.
     - medium
     - The characteriser adds each high input's current at its rail and books it to that rail, so the Liberty
       gives 311 pW in that state (doc/characterisation.rst).
     - ``signoff run`` arcs, leakage items, which take every source and agree within 1 %.
   * - D7
     - The ISO to X fall energy is negative (-1.19 fJ, typical, 0.1 ns and 10 fF), which a power tool may clip or
       flag.
     - low
     - None. It is charge that the ISO edge pushes into VDD through the ISO PMOS overlap and draws back on the
       ISO fall, and the sum over both edges is positive (doc/isoand_x1.rst).
     - ``signoff run`` arcs, energy items, which compare the sum of both edges.

lsup_x1 on the island template
------------------------------

lsup_x1 is the plan's circuit, drawn on the two-row template. We worked the cases below by simulation of the
schematic and the extracted netlist while sizing it, and by the checks named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - D8
     - The PMOS protection device holds u1 and u2 above VDD + |Vtp|, and with its body on VDDH its threshold is
       about 1.05 V at the typical corner instead of 0.65 V. The latch PMOS and MPO keep about 1 V from gate to
       source, so X rises in 6.9 ns and falls in 7.9 ns at 0.1 ns and 10 fF (typical), and the latch fights for
       up to about 13 ns at the slow corner, drawing 0.25 pJ and 2.1 pJ from VDDH on the rise and the fall.
     - high
     - None in this cell, which keeps the plan's topology. A schematic trial with each protection PMOS in its own
       NWell on its source switched at every supply pair but stayed in the nanoseconds and would need two more
       islands 1.80 um apart. doc/lsupprot_x1.rst compares the two-stage lsupprot_x1 on the same benches.
     - doc/lsup_x1.rst, typical Liberty of this commit; tests/test_lsup_x1_sizing.py.
   * - D9
     - At VDD 1.32 V with VDDH 3.0 V (case C2) the latch PMOS stays below threshold and lsup_x1 does not switch at
       the typical and fast processes; 3.8 uA to 9.7 uA flow from VDDH.
     - high
     - None yet. The pair stays a listed miss, and the pending row case:C2 says so. The plan expected the other
       pair to be the hard one (doc/benches.rst).
     - tests/test_skew.py, two strict xfail cases of lsup_x1.
   * - D10
     - The island keeps 1.80 um from the inverter's VDD NWell and 2.10 um from the right edge, so lsup_x1 is
       21 sites (76.2 um2) against the 55 um2 to beat.
     - low
     - None yet. The right zone is mostly empty and can take the output NMOS once the circuit settles.
     - ``signoff run`` figure lsup_x1.area_um2.
   * - D11
     - The template's island check does not see the cell's own VDD NWell.
     - low
     - The island test checks that distance from the drawn shapes.
     - tests/test_island.py.

Stress checker
--------------

The checker follows the plan. The cases below came up while it was run on the two drawn cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - D12
     - The plan takes the process specification's threshold windows as a check of the 100 nA x W/L criterion,
       but the specification defines its threshold by the tangent method. By our criterion the 10 um x 0.45 um
       sg13_hv_nmos gives 0.6175 V, below the 0.63 V to 0.77 V window, against 0.7008 V by the tangent.
     - low
     - The bounds keep the constant-current criterion. The window check extracts the threshold by the
       specification's method (Attachment A, A.a2) from the same sweep, ``threshold.window_check``; both
       figures are in doc/stress.rst (U3).
     - tests/test_threshold.py: both windows pass, with made-up curves just past each edge.
   * - D13
     - lsup_x1 with VDD at 0 V at the typical corner. MPP1 and MNP2 have their gates at 0 V and l and r sit at
       VDDH, 0.19 mV above 3.3 V, so seq_headroom_v is -0.00019 V. The sequencing row binds at the typical corner.
     - medium
     - None in this topology, as no rail can protect with VDD off (R2). The row stays in signoff/pending with its
       figure.
     - ``signoff run`` spec, row lsup_x1_seq_stress (doc/stress.rst).
   * - D31
     - The operating points of the bound check ran at ngspice's default reltol of 1e-3. At the fast corner
       (-40 C) a latch node held only by leakage then stops some 0.2 V short of the level that tighter
       tolerances converge to (lsup_x1's u1 with A high: 1.92 V against 2.16 V), and the bound error read 0.073
       V. Converged, it is 0.30 V for lsup_x1 and 0.29 V for lsupprot_x1, past the 0.25 V limit. The node sits
       0.24 V below its first-order bound, but the extension S x log10(Icrit / Ihold) adds 0.54 V at -40 C,
       where the holders' off current is a few fA.
     - high
     - The bound check now runs its operating points at reltol 1e-6 and abstol 1e-15. The extension is kept as
       the plan defines it, so both fast-corner rows stand in signoff/pending with their figures. Typ and slow
       are unchanged.
     - tests/test_stress.py reads u1 at the cold corner against a run at reltol 1e-8, and against the default
       tolerance, which misses it by more than 0.1 V. ``signoff run`` spec, rows lsup_x1_bound_error and
       lsupprot_x1_bound_error.

lsdn_x1
-------

lsdn_x1 follows the plan's down-shifter, with the coupling capacitor of R11. We worked these cases by simulation of
the extracted netlist and by the checks named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - D14
     - The first capacitor (five fingers, 3.64 fF extracted) lifted n to 1.74 V at the slow process with VDD
       1.08 V and VDDH 3.6 V, past the 1.65 V rating of inverter 1's gate.
     - high
     - Three fingers (1.90 fF). n then peaks below the rating at every corner, and the cell still switches at
       all six process and supply pairs.
     - ``signoff run`` spec, row lsdn_x1_stress (0.18 V at the fast corner); tests/test_lsdn_x1_plateau.py.
   * - D15
     - A is on VDDH, which lsdn_x1 has no pin for, so its Liberty pin cannot name its own rail as its power pin,
       and its leakage into the driver's rail has nowhere to go.
     - low
     - A is related to VDD and states ``input_signal_level : VDDH``; the characteriser takes A's thresholds on
       VDDH and leaves its driver's current out of the cell's leakage.
     - ``signoff run`` liberty and arcs on lsdn_x1.
   * - D16
     - A reaches only the pass device's diffusion, and the LEF writer stopped on an input that reaches no gate.
     - low
     - The writer now gives such an input its diffusion area, and stops only on an input that reaches neither.
     - tests/test_antenna.py.
   * - D17
     - With VDD at 0 V and A at VDDH the pass device sees exactly 3.3 V at the typical corner, so
       seq_headroom_v is 0 V.
     - medium
     - None, as no rail can protect with VDD off. The row passes at its limit, and doc/lsdn_x1.rst says so.
     - ``signoff run`` spec, row lsdn_x1_seq_stress.

lsupprot_x1 against the plan
----------------------------

The plan asks for the report's two-stage converter (On the Design of a Negative Voltage Conversion Circuit,
Section II) re-sized for SG13G2. We worked its second stage by reading the report and mapping each device onto a
positive up-shifter in this kit, without drawing or simulating it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - D18
     - The report's second stage swings between its far rail and the middle rail (VBB to Gnd). Its input devices
       M5 and M6 are PMOS sourced at Gnd, and its cross-coupled NMOS M7 and M8 sit at VBB in an isolated P-well.
       In a positive up-shifter the roles mirror: M7 and M8 become PMOS on the VDDH island, which the template
       has, and M5 and M6 become thick NMOS sourced at VDD with gates that reach VDDH. This reading first took
       SG13G2 for a twin-well process, with every NMOS body on the substrate at VSS, so that gate to body would
       be VDDH (3.6 V at the fast corner) before anything moves. That was wrong. The kit has an isolated PWell:
       nBuLay under the hole of an NWell ring. The kit's KLayout rule deck carries nBuLay's rules, numbered as in
       the layout rules' section 5.3 (NBL.a to NBL.f), and its extra rules give the isolated NMOS (nmosi.b to
       nmosi.d); the kit's LVS deck derives the isolated PWell as a body net of its own (nBuLay and the NWell's
       holes). We read the decks and their rule tables, not the PDF documents. With M5 and M6 in an isolated PWell tied to VDD,
       gate to body is VDDH - VDD, inside the rating, so the report's second stage is drawable.
       What the well costs, by those rules, for an Activ box of a x b inside it: nBuLay encloses the isolated
       Activ by 1.24 um (nmosi.b); the ring keeps 0.62 um from thick N+ Activ (NW.d1) and is at least 0.62 um
       wide (nmosi.d), so the well's outline is (a + 2.48 um) x (b + 2.48 um). A 2.0 um x 3.0 um box of four
       thick NMOS (6.0 um2) grows to 4.48 um x 5.48 um (24.6 um2), 18.6 um2 more. Outside the ring, nBuLay keeps
       2.2 um from an NWell of another net (NBL.d, against 1.80 um between plain NWells, NW.b1) and 1.0 um from
       unrelated N+ Activ (NBL.e); a ring on VDDH that merges with the cell's VDDH island costs nothing more on
       that side. This is a hand calculation from the rule values; no isolated PWell is drawn.
     - high
     - lsupprot_x1 took another second stage, before the isolated PWell was weighed: thick PMOS inputs at VDDH
       gated from the first stage's high-side nodes, a thin NMOS latch at VSS, and VDD-gated protection on both
       sides. It is not the report's converter, so it got its own review, D24 to D29, which changed its low
       side. The report's own second stage in an isolated PWell is weighed in the up-shifter core study
       (candidate report2, D37).
     - This reading, then D24 to D29.

levelblock against the plan
---------------------------

We placed and routed the central block (doc/block.rst) and read the places where the plan left the flow open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - D19
     - The plan warns that OpenROAD's optimizing detailed placement has been reported to fail on multi-height
       cells. A two-row cell moved by the placer could also land on a row pair whose middle rail is VSS.
     - high
     - block/floorplan.tcl places every VDDH cell before global placement, R0 and locked, on row pairs with
       VDD in the middle, and stops on a VDDH cell that is not two rows tall. The placers only see fixed blocks.
     - ORFS detailed placement reports no overlap or row problem. signoff routed: DRC and LVS pass.
   * - D20
     - pdngen connects only its own shapes and the pins of block macros, so it cannot reach lsup_x1's Metal2
       VDDH track. A Metal2 stripe along the column would short lsup_x1's inner Metal2 wire at y = 0.855 um to
       1.145 um.
     - high
     - block/vddh.tcl draws the Metal4 stripe, the Via2 and Via3 cuts and the Metal3 pads after pdngen, and stops
       when the tracks are not in one column.
     - signoff routed: LVS matches the VDDH net, DRC passes.
   * - D21
     - Port buffering or repair could put a kit buffer on out_h or in_h, a VDDH-level net.
     - high
     - DONT_BUFFER_PORTS is set, and the nets driven by VDDH cells and the nets into lsdn_x1's A are dont_touch.
       The level check judges the routed netlist whatever the flow did.
     - `make level-check` on the block. The fault vddh_into_kit_gate must fail it.
   * - D22
     - The level check skipped supply nets whole, so a kit input tied straight to VDDH passed.
     - medium
     - A signal pin on a supply net is judged at that supply's level, VSS at any level; an output on a supply
       fails. The routed netlist carries no supply connections, so the block cannot show such a tie.
     - tests/test_levelcheck.py: the VDDH tie fails, the VDD and VSS ties pass.
   * - D23
     - lsupprot_x1 was missing from the block while it was not drawn (D18).
     - medium
     - out_h[1] now goes through lsupprot_x1, out_h[0] through lsup_x1.
     - signoff routed, `make level-check`.

lsupprot_x1's second stage, a change to the plan
-------------------------------------------------

D18 left lsupprot_x1 waiting for a second stage whose NMOS bodies stay on VSS; at the time we took the kit for a
twin-well process, which it is not (D18 now gives the isolated PWell and its cost). We take the candidate it
named, thick PMOS inputs on VDDH gated from the first stage's latch nodes, and change how its low side is driven. The cell
(doc/lsupprot_x1.rst) keeps lsup_x1's first stage and stacked output. Its second stage is:

- MPS1 and MPS2, thick PMOS sourced at VDDH with their gates on u2 and u1, which swing only between VDD +
  \|Vtp\| and VDDH, so they see no more than VDDH - VDD - \|Vtp\| from gate to source,
- MPP3 and MPP4, VDD-gated PMOS protection below them, which hold e1 and e2 above VDD + \|Vtp\|,
- MNP3 and MNP4, VDD-gated NMOS protection from the full-swing nodes m1 and m2 down into d1 and d2, the drains of
  the first stage's thin pull-downs, which the two stages share.

The output pull-up MPO is gated from e1 instead of u1. The second stage is driven from both sides, by the first
stage on top and by the input below, so it needs no cross-coupled pair of its own. This departs from the plan's
"two cross-coupled stages", and D25 gives the reason. We worked the cases below by simulation of schematic
netlists of each variant, at the three corners and the two skewed supply pairs, with a 0.1 ns input ramp into 10
fF over 120 ns. Those study netlists are not committed. The drawn cell's figures come from its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - D24
     - The D18 candidate with a cross-coupled thin NMOS pair as the second stage's only pull-down does not work.
       (The pair sits in the substrate at VSS by choice; an isolated PWell would let the report's own stage
       stand instead, at the cost D18 gives, and the core study weighs that as report2.)
       The pair's gates reach at most VDD - Vtn,hv, about 0.6 V to 0.8 V in DC. At 0.5 um / 0.13 um the pair
       holds against MPS and the stage never flips (13 uA from VDDH at typ). At 0.15 um / 1.0 um it flips,
       but e1 then falls through the weak pair and X rises 22 ns to 52 ns after A at typ and slow.
     - high
     - The low side of the second stage is pulled down by the input's own thin pull-downs through MNP3 and MNP4.
       X then rises 6.2 ns after A at typ and falls 1.2 ns after it, against lsup_x1's 6.9 ns and 7.9 ns.
     - Schematic study runs as above. The drawn cell: its Liberty at three corners, doc/lsupprot_x1.rst.
   * - D25
     - The plan asks for a cross-coupled second stage. With a thin NMOS pair (0.15 um / 1.0 um) cross-coupled on
       d1 and d2 beside the driven pull-downs, the delays do not change and the VDDH leakage with A high rises
       from 7.2 nA to 8.3 nA at typ.
     - medium
     - The pair is left out. The second stage holds each state through its driven sides, and the first stage's
       latch keeps MPS1 and MPS2 decided.
     - Schematic study runs as above.
   * - D26
     - MPS1 and MPS2 put thick gates on the latch nodes. A full-swing node on those gates would reach VDDH from
       gate to source.
     - high
     - Their gates take u1 and u2, which the PMOS protection keeps above VDD + \|Vtp\|, never l or r.
     - stress_lsupprot_x1 at all corners (lsupprot_x1_stress), and the bound check of u1, u2, e1 and e2
       (lsupprot_x1_bound_error).
   * - D27
     - At VDD 1.32 V with VDDH 3.0 V the first stage misses as lsup_x1's does (C2). u2 then stays low, so MPS1
       stays on against the pull-down of e1 and VDDH draws static current.
     - high
     - None yet. The second stage cannot help the first to flip. A variant with its own thin pull-downs for the
       second stage, in place of the shared d1 and d2, switched at ff (20.6 ns) but still drew 2.1 uA at tt, so
       we kept the shared pull-downs and their two fewer devices.
     - tests/test_skew.py, strict expected failures with their figures.
   * - D28
     - The wrong-net fault ties one protection gate to VDDH. d1 and d2 are now shared by two protection devices
       each, so a fault on either lifts the thin pull-down's drain.
     - low
     - The fault ties MNP4's gate to VDDH, cut off its poly line and taken up to the VDDH branch. With A high,
       d2 then rises to about VDDH - Vtn and MN2 sees it from gate to drain (2.43 V at typ, stress headroom
       -0.78 V, in a run of the patched copy with ``--corner``).
     - signoff faults check, protection_gate_wrong_net must fail spec:lsupprot_x1_stress.
   * - D29
     - The block's Metal4 stripe needs the VDDH tracks of all VDDH cells in one column, and floorplan.tcl placed
       every VDDH cell at one x. A cell whose track sits at another offset from its left edge would break it.
       lsupprot_x1's track happens to sit 5.76 um from its edge, as lsup_x1's does.
     - low
     - block/floorplan.tcl places each VDDH cell so that its own Metal2 VDDH track lands on x = 64.32 um, and
       stops on a track off the site grid.
     - `make block`: vddh.tcl stops when the tracks are not in one column. signoff routed.
   * - D30
     - signoff's arcs check fails lsupprot_x1's energy at fast, 10 ps and 1 fF: 2088 fJ against the Liberty's
       1450 fJ. Its decks run at reltol 1e-3, where the operating point with A high leaves e1, held only by
       leakage, at 1.946 V. Tighter tolerances (reltol 1e-5, either solver) converge to 2.157 V. From the lower
       e1, MPO starts more strongly on and the fall draws 1521 fJ in place of 889 fJ.
     - medium
     - None in the cell: the Liberty is characterised from the converged operating point. The fall energy, delay
       and slew depend on how far e1 has drifted during a long hold, which doc/lsupprot_x1.rst states.
     - signoff/pending, the arcs item as the design's miss, since the command is not wrong: a node held by leakage
       alone has no well-defined operating point. tests/test_energy.py runs both edges from a converged operating
       point and agrees with the Liberty within 0.3 %.

The second up-shifter core
--------------------------

The study in doc/upshifter_study.rst compared candidate cores on their schematics at the 21 supply points and
chose biasgate2 for lsup_x1 and twostage for lsupprot_x1. D32 to D37 are the cases that decided it, from ``make
study``. V1 to V8 come from one independent review of biasgate2, which had only the requirements and the changed
plan and worked its cases by simulation of the schematic with the kit's models. Its decks were run outside the
tree and are not committed; where a fix is not made yet, the row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - D32
     - The first core's schematic misses the switching row at 11 of the 21 points (no rise at VDD 1.32 V / VDDH
       3.0 V, and no full swing within 10 ns at the slow corner), its settled fall at tt takes 7.27 ns, and a
       fall 10 ns after a rise takes 0.87 ns, 88 % less.
     - high
     - A second core (doc/upshifter_study.rst). The drawn cells keep the first core until they are redrawn.
     - ``make study``, column first; tests/test_skew.py and tests/test_operating_point.py on the drawn cells.
   * - D33
     - mirror cuts its legs through a VDD-level copy of X. At ss with VDD 1.32 V / VDDH 3.0 V the operating point
       with A low lands in the wrong latch state and draws about 20 uA, and at ss with VDD 1.08 V / VDDH 3.6 V the
       copy of X trips too late and X does not switch. Its tt energy is 1.4 pJ.
     - high
     - Not taken further. The copy of X is clipped at VDD - Vtn, which is the weakness the down-shifter needed a
       coupling capacitor for.
     - ``make study``, column mirror.
   * - D34
     - isolatch writes its VDD-to-VDDH latch upward through current mirrors. Its rise at tt takes 2.3 ns, its
       operating point with A low at ss 1.32 V / 3.0 V / -40 C puts the latch in the other state at the loose
       tolerance (q moves 1.47 V), and its tt energy is 1.17 pJ.
     - high
     - Not taken further.
     - ``make study``, column isolatch.
   * - D35
     - biasgate's vb, 0.53 V in DC, dips to about 0.30 V on a 10 ps edge, so at VDDH 3.6 V the PMOS gated at vb
       pass their 3.3 V rating (headroom -0.029 V at ss 1.08 V / 3.6 V / -40 C), and its tt energy is 0.74 pJ,
       most of it output crowbar while MPO waits for the latch.
     - high
     - biasgate2: the latch leg l and the output are smaller, which puts less charge on vb, and the output
       pull-down's source ad falls only after a delay, so MNO turns on after MPO has turned off.
     - ``make study``, columns biasgate and biasgate2.
   * - D36
     - ownwell holds the low latch node at VDD through a thick PMOS, with the protection devices in NWells of their
       own. With VDD off its VDD-gated devices see all of VDDH (sequencing headroom -0.3 mV at tt), and its tt
       energy is 0.71 pJ. ownwell2 gates them from pg, which a bleed holds near 0.3 V with VDD off, but uo is then
       held only by leakage (DC shift of 0.59 V at ss 1.32 V / 3.0 V / -40 C), and its energy stays at 0.68 pJ,
       because MK1 fights MPC1 while u1 rises.
     - medium
     - Not chosen. Its area estimate (103 um2 and 119 um2 with two own NWells on top) is the smallest after the first
       core's, so it is the fallback if biasgate2 cannot be brought near 65 um2.
     - ``make study``, columns ownwell and ownwell2; ``python -m iclevelshift.footprint``.
   * - D37
     - lsupprot_x1's forms. report2 (the report's second stage in an isolated PWell after biasgate's first stage)
       rises in 2.55 ns at tt. twostage (two biasgate stages) meets the 1.5 ns row but passes the rating at VDDH
       3.6 V (MPP1 gate to body, -0.055 V at fast) and takes 1.05 pJ at tt.
     - high
     - twostage is the form, with biasgate2's changes to be carried into both stages when lsupprot_x1 is
       redrawn. Both misses stand in signoff/pending.
     - ``make study``, columns twostage and report2.
   * - V1
     - biasgate2 has 28 devices. Its active area alone is about 54 um2 (18.7 um2 of it the 4 um x 4 um bypass
       MCB), and the footprint estimate is 197 um2 against the 65 um2 row.
     - high
     - None yet. A smaller vb reservoir, a shorter MND and narrower MN1, MN2 and MNO, each checked again against
       V2 and V5, before the cell is drawn.
     - ``python -m iclevelshift.footprint study/biasgate2.spice``; signoff/pending study:second_core_area.
   * - V2
     - 1 fF of wiring on each of 11 internal nodes takes the tt delay to 1.074 ns and the energy to 0.562 pJ,
       past both rows; the margin is about 0.3 fF a node.
     - high
     - None yet. The nodes that swing to VDDH (l, r, u1, u2, uo) must be kept small in the layout, and the
       extracted cell is held to the locked delay and energy rows.
     - signoff/pending study:second_core_parasitics; the locked rows lsup_x1_delay and lsup_x1_energy on the
       redrawn cell.
   * - V3
     - The bias chain runs in weak inversion, so the static VDDH current follows the temperature: 2.6 nA at tt 25 C,
       8.0 nA at tt 25 C with VDDH 3.6 V, 79 nA at tt 125 C and 435 nA at ff 125 C with VDDH 3.6 V, against 9.2 nA
       for the first core there.
     - medium
     - None yet. The row binds at tt only. Longer keepers and MPKV lower the mirror ratio; the hot leakage goes in
       the datasheet either way.
     - signoff/pending review:V3; the Liberty leakage of the redrawn cell.
   * - V4
     - On a 10 ps edge of ab, MPL1's gate charge lifts ad1 to 1.611 V at VDD 1.32 V (MNL2 gate to source, 0.039 V
       of headroom at sf 1.32 V / 3.0 V / -40 C) and takes it to -0.28 V on the other edge.
     - medium
     - To be made in the redraw: MPL1 at 0.13 um with a long PMOS in series, gate on VSS, which the review's run
       gave 0.25 V of headroom and 0.305 ns in place of 0.360 ns of delay on ad.
     - signoff/pending review:V4; the stress rows of the redrawn cell.
   * - V5
     - At fs 1.08 V / 3.6 V / -40 C, a process the study does not run, MPP1's gate-to-body headroom is 0.066 V, and
       vb's mismatch (6.5 mV, 40 seeds) takes it to about 0.046 V at 3 sigma. MCB holds about 3.14 V over 16 um2
       all the time.
     - medium
     - None yet. vb about 0.1 V higher at VDDH 3.6 V, at some cost in drive, rechecked at VDD 1.32 V / VDDH 3.0 V.
     - signoff/pending review:V5.
   * - V6
     - With VDD off, vn sits at 0.07 V to 0.20 V, so MN1, MN2 and MNO see VDDH - vn from gate to drain: headroom
       0.110 V to 0.129 V at VDDH 3.3 V, about 0.08 V at 3 sigma of vn's mismatch.
     - low
     - None needed for the rows. A larger MPKV would raise vn at some static current.
     - ``make study``, sequencing at tt.
   * - V7
     - With VDD off every node, X included, settles at VDDH, held by MPKO's bias current through MPOP.
     - low
     - None for lsup_x1. An isolation cell built on this core (lsupen_x1) must overpower that current.
     - The lsupen_x1 clamp rows, when it is drawn.
   * - V8
     - The history figure is 11.1 % at sf and 14.6 % at fs with VDD 1.32 V / VDDH 3.0 V at -40 C.
     - low
     - None. The row binds at tt (6.0 %); the Liberty corners carry the rest.
     - ``make study``, biasgate2 at tt.
   * - V9
     - biasgate2 misses the drive row on its schematic: 3.62 ns rise into 100 fF at typ against 2.5 ns, found by
       the sign-off's delay bench, which the study does not run.
     - high
     - None yet. A wider output stage costs area that V1 already lacks; the next core must be screened at 100 fF.
     - signoff/pending study:second_core_drive; ``python -m iclevelshift.delay lsup_x1 --netlist`` on the
       schematic (doc/upshifter_study.rst, area of the biasgate family).
   * - V10
     - No member of the biasgate family below 81 um2 of footprint meets the 1.0 ns delay row, because its latch
       nodes swing only down to vb + \|Vtp\|, about 1.5 V. The smallest run at all 21 points, compact (55.6 um2),
       gives 1.44 ns and misses both stress rows and the node shift.
     - high
     - The area row needs another core family; lsup_x1 is not redrawn on biasgate2.
     - signoff/pending study:second_core_area; doc/upshifter_study.rst, area of the biasgate family.
   * - V11
     - lift2 (own-well leg protection, vn a diode above VDD) meets every study row at the 21 points and the drive
       row on its schematic, but its footprint is 68.6 um2 (118 um2 estimated) with two own NWells, and its margins
       are 0.03 ns on drive and 0.069 V on the rating at VDDH 3.6 V. No screened core meets the rows below about 62
       um2 of footprint.
     - high
     - None yet. The 65 um2 row stands as a miss; lift2 is the candidate for the redraw, to be run with parasitics
       and at sf and fs first.
     - signoff/pending study:second_core_area; doc/upshifter_study.rst, a core with own-well protection.

Delay benches
-------------

We added the delay benches (doc/delay.rst), moved the skew benches into the sign-off for the switch_range rows,
and read what their first runs showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - D38
     - No row bounded a cell's delay: lsdn_x1 with its output pull-up at half width passed every check while its
       rise into 100 fF went from 0.39 ns to 0.67 ns (our run of the patched cell).
     - high
     - The delay rows of the lock, each with its bench, and the fault lsdn_half_pullup, which must fail
       lsdn_x1_drive.
     - signoff faults, lsdn_half_pullup.
   * - D39
     - The skew benches took each edge 40 ns after the last, so a cell that flipped late passed: lsup_x1 and
       lsupprot_x1 rose within 40 ns at ss 1.32 V / 3.0 V / 125 C, but not within 10 ns.
     - medium
     - Each edge starts from the DC operating point and is judged 10 ns after A, as switch_range asks; the two new
       misses are listed with the others.
     - tests/test_skew.py (six strict expected failures); signoff, switch_range at 36 points.
   * - D40
     - The up-shifters' Liberty energies come from the settled state, where the first core's fall takes 7.8 ns of
       contention; at 50 MHz the fall comes 10 ns after a rise and draws far less. C x VDDH^2 plus the Liberty's
       two edges gives 2.46 pJ a cycle for lsup_x1, the bench 0.68 pJ.
     - medium
     - None for the first core. The second core's schematic history is 6 % (make study), so its settled edges
       should come close to the cycle; that is to be compared once it is drawn. The energy figure is checked on a
       held to a hand calculation on a made-up cell instead.
     - tests/test_delay.py, two strict expected failures (miss:energy_against_liberty).
   * - D41
     - The lock's delay rows speak of a 0.1 ns input slew, but the benches drive VDD-level inputs from
       sg13g2_buf_1, as a block would, so the pin sees 0.017 ns to 0.029 ns.
     - low
     - The ramp of 0.1 ns drives the buffer's input; the datasheet and doc/delay.rst say so, and the Liberty
       comparison reads the tables at the pin's own slew. lsdn_x1's A gets the 0.1 ns ramp itself.
     - tests/test_delay.py, drawn cells against the Liberty.
   * - D42
     - Tables missed ngspice between grid points by up to 9.5 %, always optimistic (isoand_x1 ISO to X fall, fast,
       0.6 ns, 60 fF).
     - high
     - The characteriser probes every edge midpoint and cell centre, and splits cells that miss.
     - tests/test_between_points.py
   * - D43
     - Texts overstated the tables: history as 30 % (91 % at typ), e1 as moving the fall energy alone, slow-process
       switching without "at 125 C".
     - medium
     - Texts narrowed to the pending figures.
     - signoff/pending history rows, case:C2

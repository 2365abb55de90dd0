Up-shifter core study
=====================

The first up-shifter core (lsup_x1 and lsupprot_x1 as drawn) keeps every device within its rating, but its PMOS
protection, gated on VDD with its body on VDDH, stops the low latch node near VDD + \|Vtp,hv(Vsb)\| and then leaves
it to leakage. We compared candidate second cores on their schematics at the 21 supply points and chose biasgate2 for
lsup_x1 and twostage for lsupprot_x1. The cells are redrawn on it in later work.

Method
------

Each candidate is a schematic netlist in study/ (subcircuit NAME in study/NAME.spice, ports X A VDD VDDH VSS, the
input inverter included), with lsup_x1's pins, levels and Liberty grid. ``make study`` runs every candidate at the
21 supply points and writes build/study/NAME/points.csv and build/study/table.md. The points are the three library
corners, and VDD 1.32 V / VDDH 3.0 V and VDD 1.08 V / VDDH 3.6 V with tt, ss and ff at -40 C, 25 C and 125 C. A
is driven by sg13g2_buf_1 from a 0.1 ns ramp, and X carries 10 fF.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
   * - operating stress headroom
     - the stress checker's operating transients (both A edges at 10 ps and 1 ns into 1 fF and 100 fF), smallest
       rating minus worst \|Vgs\|, \|Vgd\| or \|Vgb\|
   * - sequencing stress headroom
     - at the 11 points with VDDH of 3.3 V or less: VDD ramped down and up with VDDH on, VDDH ramped up and down
       with VDD on and with VDD off, in both input states, each run started from the DC operating point of its
       first supply levels (``stress.settled_sequencing_runs``)
   * - switched
     - 1 when X passes 90 % of VDDH on the rise and 10 % on the fall within 10 ns of A's 50 % point, each edge
       taken from the settled state (study/edges.sp)
   * - settled delay
     - A at 50 % of VDD to X at 50 % of VDDH, from the DC operating point of the other input level
   * - history
     - the same edge 10 ns after the opposite one, as a change in percent of the settled delay, the larger of rise
       and fall
   * - DC node shift
     - the largest difference of any node between the operating points at reltol 1e-3 and at reltol 1e-6 (gmin
       1e-15 in both), in both input states (``python -m iclevelshift.oppoint``)
   * - static VDDH current
     - from the operating point at the start of each edge run, the larger of the two states
   * - VDDH energy
     - VDDH energy of the second and third cycles of a 50 MHz square wave on A, halved (study/energy.sp)

A group of runs that finds no solution at a point (an operating point that does not converge, a timestep too
small) leaves its figures empty, which fails their rows, and the table counts such points. tests/test_study.py
checks the figures against a hand calculation on an ideal switch pair (tests/cases/study_ideal.spice), where the
delays are ln 2 RC, the full swing ln 10 RC and the energy C VDDH\ :sup:`2`.

Area is not measured by the harness, because nothing is drawn. ``python -m iclevelshift.footprint study/*.spice``
sums a footprint for each device, (W / ng + 0.9 um) x (ng (L + 0.6 um) + 0.6 um) for thick devices and the same
with 0.6 um and 0.42 um for thin ones, and scales the sum by the drawn lsup_x1's ratio of area to sum (76.2 um2
against 44.3 um2). The same ratio puts the drawn lsupprot_x1 at 106 um2 against its 94.3 um2, so the estimate reads
about 12 % high. It leaves out extra wells: an own NWell keeps 1.80 um from every other NWell net (NW.b1), and an
isolated PWell needs nBuLay (NBL.a 1.0 um wide) with 2.2 um to an NWell of another net (NBL.d) and 1.0 um to
unrelated N+ Activ (NBL.e).

The harness does not run mismatch, extraction, slews other than 0.1 ns in the delay runs, or sequencing at VDDH
above 3.3 V, which the library does not specify.

Candidates
----------

.. list-table::
   :header-rows: 1
   :widths: 12 60 10 10

   * - candidate
     - core
     - devices (thick)
     - area estimate
   * - first
     - the drawn lsup_x1: protected cross-coupled thick PMOS latch, PMOS and NMOS protection gated on VDD, stacked
       output
     - 16 (11)
     - 76 um2 (drawn)
   * - firstprot
     - the drawn lsupprot_x1: first's latch and a second stage driven from its latch nodes and the input
     - 22 (17)
     - 94 um2 (drawn)
   * - mirror
     - diode-connected thick PMOS legs mirrored into a latch between VDD and VDDH (NMOS in an isolated PWell), the
       legs cut by a VDD-level copy of X; no cross-coupled pair on a protected node
     - 34 (19)
     - 135 um2 and the isolated PWell
   * - isolatch
     - latch between VDD and VDDH with NMOS in an isolated PWell, set upward by current-mode paths with cut devices,
       limiters gated from a thin-diode bias
     - 25 (18)
     - 153 um2 and the isolated PWell
   * - biasgate
     - PMOS protection gated from vb, about 0.5 V, made in the cell by a diode chain from VDDH and a long diode to
       VSS, not gated on VDD; thick NMOS pull-downs with inverter-driven sources; keepers mirroring the bias current
       hold every low node
     - 25 (20)
     - 202 um2
   * - biasgate2
     - biasgate with a smaller latch leg and output, and an output pull-down whose turn-on waits for the pull-up to
       turn off
     - 28 (19)
     - 197 um2
   * - ownwell
     - first's latch with each PMOS protection device in an NWell of its own on the latch node, and a thick PMOS
       from each latch node to VDD, gated from its leg, that holds the low node at VDD
     - 19 (11)
     - 103 um2 and two own NWells
   * - ownwell2
     - ownwell with every VDD-gated device gated from pg, VDD while VDD is up and held near 0.3 V by a bleed from
       VDDH while VDD is off, and the output pull-down gated from d1
     - 23 (14)
     - 119 um2 and two own NWells
   * - compact
     - biasgate2 cut to minimum devices: a thin NMOS reservoir on vb gated from vn in place of MCB, one keeper
       between u1 and u2 and one from u1 to uo, vn switched to vb with VDD off
     - 27 (16)
     - 96 um2
   * - lift2
     - compact's bias and keepers with the leg protection PMOS MPP1 and MPP2 each in an NWell tied to its source,
       vn one thick NMOS diode above VDD, and a thin NMOS reservoir on vb to VSS
     - 28 (19)
     - 118 um2 and two own NWells
   * - twostage
     - two cascaded biasgate stages, the second driven from the first stage's latch nodes and the input, for
       lsupprot_x1
     - 35 (30)
     - 262 um2
   * - report2
     - biasgate's first stage, then On the Design of a Negative Voltage Conversion Circuit's second stage (Section
       II, M5 to M8, M13 to M18) turned into a latch between VDD and VDDH with its NMOS in an isolated PWell, for
       lsupprot_x1
     - 34 (29)
     - 260 um2, the isolated PWell and two diode NWells

Results
-------

The figures below are from the ``make study`` run of commit 4f4813d (build/study/table.md and each candidate's
points.csv). Each cell gives the worst figure over the points its row binds at, and the point where it falls when
that is not the typical corner. The rows are those of lsup_x1: twostage and report2 are lsupprot_x1's forms, whose
delay row is 1.5 ns. One of firstprot's sequencing runs at ff with VDD 1.32 V / VDDH 3.0 V and -40 C, the one that
starts with both supplies up and A high, found no operating point, which the table counts as a failed run.

.. list-table::
   :header-rows: 1

   * - candidate
     - operating stress headroom
     - sequencing stress headroom
     - switches within 10 ns
     - settled delay, tt
     - history, tt
     - DC node shift
     - static VDDH current, tt
     - VDDH energy, tt
     - points with a failed run
   * - first
     - 0.2156 V at ss_1p32V_3p00V_m40C
     - -0.00014 V (missed)
     - 0 at slow_1p08V_3p00V_125C (missed)
     - 7.269 ns (missed)
     - 88.07 % (missed)
     - 0.4122 V at ff_1p32V_3p00V_m40C (missed)
     - 0.03057 nA
     - 0.6859 pJ (missed)
     - 0
   * - firstprot
     - 0.2155 V at ss_1p32V_3p00V_m40C
     - none at ff_1p32V_3p00V_m40C (missed)
     - 0 at slow_1p08V_3p00V_125C (missed)
     - 6.021 ns (missed)
     - 78.22 % (missed)
     - 0.5534 V at tt_1p32V_3p00V_m40C (missed)
     - 0.03091 nA
     - 0.6824 pJ (missed)
     - 1, first ff_1p32V_3p00V_m40C (missed)
   * - mirror
     - 0.2067 V at ss_1p32V_3p00V_m40C
     - -0.00019 V (missed)
     - 0 at ss_1p08V_3p60V_m40C (missed)
     - 1.588 ns (missed)
     - 0.9951 %
     - 1.68 V at ss_1p32V_3p00V_m40C (missed)
     - 0.05221 nA
     - 1.365 pJ (missed)
     - 0
   * - isolatch
     - 0.06941 V at ff_1p08V_3p60V_125C
     - -0.0013 V (missed)
     - 1
     - 2.304 ns (missed)
     - 18.44 % (missed)
     - 1.473 V at ss_1p32V_3p00V_m40C (missed)
     - 0.1789 nA
     - 1.172 pJ (missed)
     - 0
   * - biasgate
     - -0.02938 V at ss_1p08V_3p60V_m40C (missed)
     - 0.1289 V
     - 1
     - 0.8822 ns
     - 3.737 %
     - 6e-05 V at ss_1p08V_3p60V_m40C
     - 2.597 nA
     - 0.7407 pJ (missed)
     - 0
   * - biasgate2
     - 0.05142 V at ss_1p32V_3p00V_m40C
     - 0.1289 V
     - 1
     - 0.9691 ns
     - 5.955 %
     - 3e-05 V at ff_1p08V_3p60V_25C
     - 2.596 nA
     - 0.479 pJ
     - 0
   * - ownwell
     - 0.2169 V at ss_1p32V_3p00V_m40C
     - -0.00032 V (missed)
     - 1
     - 0.9189 ns
     - 0.7809 %
     - 4e-05 V at tt_1p08V_3p60V_25C
     - 0.0001593 nA
     - 0.7053 pJ (missed)
     - 0
   * - ownwell2
     - 0.2155 V at ss_1p32V_3p00V_m40C
     - 0.2456 V
     - 1
     - 0.9375 ns
     - 0.7579 %
     - 0.5859 V at ss_1p32V_3p00V_m40C (missed)
     - 0.9695 nA
     - 0.6824 pJ (missed)
     - 0
   * - twostage
     - -0.05474 V at fast_1p32V_3p60V_m40C (missed)
     - 0.1289 V
     - 1
     - 1.132 ns (missed)
     - 5.373 %
     - 4e-05 V
     - 3.206 nA
     - 1.051 pJ (missed)
     - 0
   * - report2
     - 0.01407 V at ff_1p08V_3p60V_125C
     - -0.1471 V (missed)
     - 0 at ss_1p08V_3p60V_m40C (missed)
     - 2.554 ns (missed)
     - 11.6 % (missed)
     - 0.2956 V at ss_1p32V_3p00V_m40C (missed)
     - 2.597 nA
     - 1.673 pJ (missed)
     - 0

The area estimates (``python -m iclevelshift.footprint study/*.spice``) are 76 um2 for first, 106 um2 for
firstprot, 135 um2 for mirror, 153 um2 for isolatch, 202 um2 for biasgate, 197 um2 for biasgate2, 103 um2 for
ownwell, 119 um2 for ownwell2, 262 um2 for twostage and 260 um2 for report2, each before any extra well.

Two mechanisms sort the candidates. A node that only off devices touch in one state has an operating point that
moves with the solver's tolerance at -40 C: first's u1 by 0.41 V, firstprot's e1 by 0.55 V, ownwell2's uo by 0.59
V and report2's sr by 0.30 V. In mirror and isolatch the loose solve lands the latch in the other state (r moves by
1.68 V, q by 1.47 V). And a latch that flips slowly keeps the output pull-up on while the pull-down already pulls,
which sets the energy of every candidate but biasgate2 at 0.68 pJ or more.

The chosen core
---------------

biasgate2 is the only candidate that meets every row the schematic can show at all 21 points. It replaces the
first core's VDD-gated PMOS protection by protection gated from vb, a node made in the cell, and it holds every low
node by a bias current instead of leaving it to leakage.

- Input: thin inverters make an (not A) and ab (A) on VDD. A third pair makes ad, a copy of ab whose fall is
  delayed by the long MPL1.
- Pull-downs: MN1 and MN2 are thick NMOS with their gates on vn and their sources on an and ab, so the bottom of
  each leg is driven rail to rail and no node floats between a thin pull-down and its protection. vn is VDD,
  passed by the thin MPV (gate on VSS) while VDD is up. With VDD off, MPKV feeds it from the bias and keeps it a
  little above VSS.
- Protection: MPP1 and MPP2 (body on VDDH) have their gates on vb, about 0.5 V, made by four diode-connected thick
  PMOS from VDDH (MPD1 to MPD4) and the long diode-connected MND to VSS, with MCB as a bypass to VDDH. The divider
  is not gated on VDD, so vb keeps its level with VDD off. The low latch node stops near vb + \|Vtp\|, about 1.5 V
  at tt, so the latch and the output pull-up get about VDDH - 1.5 V of drive against the first core's VDDH - VDD -
  \|Vtp\|. MPP1 is wider than MPP2, which balances the gate charge the two legs put on vb.
- Latch: MPC1 and MPC2, unequal, on VDDH.
- Keepers: MPK1, MPK2 and MPKO mirror the bias current (gate on p1, the first diode node) into u1, u2 and uo.
- Output: MPO (gate u1) over MPOP (gate vb) pulls X up, and the thick MNO (gate vn, source ad) pulls it down. MNO
  turns on only after ad has fallen, by which time the latch has turned MPO off, and it turns off at once on a
  rising A.

.. list-table::
   :header-rows: 1

   * - device
     - function
     - type
     - W / L (um)
   * - MNI, MPI
     - input inverter, makes an
     - thin
     - 1.08 / 0.13, 1.2 / 0.13
   * - MNI2, MPI2
     - second inverter, makes ab
     - thin
     - 1.5 / 0.13 each
   * - MNL1, MPL1
     - delay inverter, slow rise of ad1
     - thin
     - 0.5 / 0.13, 0.5 / 1.0
   * - MNL2, MPL2
     - delay inverter, makes ad
     - thin
     - 2.0 / 0.13, 1.0 / 0.13
   * - MN1, MN2
     - leg pull-downs, gate on vn, sources on an and ab
     - sg13_hv_nmos
     - 2.4 / 0.6 (2 fingers) each
   * - MPP1, MPP2
     - PMOS protection, gate on vb
     - sg13_hv_pmos
     - 2.4 / 0.5, 2.0 / 0.5
   * - MPC1, MPC2
     - cross-coupled latch
     - sg13_hv_pmos
     - 0.45 / 0.5, 0.3 / 0.5
   * - MPK1, MPK2, MPKO
     - keepers of u1, u2 and uo, gate on p1
     - sg13_hv_pmos
     - 0.3 / 0.5 each
   * - MPD1 to MPD4
     - bias diode chain from VDDH to vb
     - sg13_hv_pmos
     - 1.0 / 0.5 each
   * - MND
     - bias diode from vb to VSS
     - sg13_hv_nmos
     - 0.3 / 4.0
   * - MCB
     - vb bypass to VDDH
     - sg13_hv_pmos
     - 4.0 / 4.0
   * - MPKV, MPV
     - vn feed with VDD off, vn pass from VDD
     - sg13_hv_pmos, thin
     - 0.6 / 0.5, 1.0 / 0.13
   * - MPO, MPOP
     - output pull-up, gate on u1, and its protection, gate on vb
     - sg13_hv_pmos
     - 1.6 / 0.5 (2 fingers) each
   * - MNO
     - output pull-down, gate on vn, source on ad
     - sg13_hv_nmos
     - 3.6 / 0.6 (2 fingers)

In the ``make study`` run of commit 4f4813d it meets every row at every point it binds at. The operating headroom is
0.051 V for the thin devices (MNL2 gate to source, ss 1.32 V / 3.0 V / -40 C) and 0.099 V for the thick ones (MPP1
gate to body, ss 1.08 V / 3.6 V / -40 C), and the sequencing headroom is 0.129 V at tt. It switches at every point
within 2.84 ns. At tt it rises in 0.969 ns and falls in 0.946 ns, an edge 10 ns after the opposite one differs by
6.0 %, no node moves more than 30 uV between the two tolerances, VDDH draws 2.60 nA at rest and 0.479 pJ per 50
MHz cycle. The two thin figures are under the 0.1 V we aim for.

Its review (doc/design_review.rst, V1 to V8) found what the schematic rows do not show. The area estimate is 197
um2 against 65 um2, the tt delay and energy keep only about 0.3 fF of margin a node for wiring, and the static
current follows the weak-inversion bias up to 435 nA at ff and 125 C. Those rows stand in signoff/pending, and the
cell is not drawn on this core until the area and the parasitic margin have been brought back.

lsupprot_x1
-----------

twostage is the two-stage form: biasgate's first stage, and a second stage of the same kind driven from the first
stage's latch nodes on top and from the input's pull-downs below, with its own keepers, so that no node is held by
leakage alone. It meets the 1.5 ns delay row of lsupprot_x1 (1.132 ns at tt) but, taken before biasgate2's
changes, it passes the rating at VDDH 3.6 V (-0.055 V at fast) and takes 1.05 pJ per cycle. report2, the
report's own second stage in an isolated PWell after the same first stage, is slower (2.55 ns at tt, and no fall within 10 ns at ss with VDD 1.08 V / VDDH 3.6 V and -40 C) and
costs an isolated PWell and two diode NWells. biasgate2's smaller leg and delayed pull-down are to be carried into
both stages of twostage before it is drawn.

Area of the biasgate family
---------------------------

biasgate2's estimate of 197 um2 is three times the 65 um2 row, so we looked for a smaller member of the family
after the table above. The smallest that was run at all 21 points is compact (study/compact.spice), with a device
footprint of 55.6 um2 and an estimate of 96 um2. Its run for this note (``python -m iclevelshift.study compact``,
then ``--table``) gives:

.. list-table::
   :header-rows: 1

   * - requirement
     - compact
   * - operating stress headroom
     - -0.042 V at ff_1p08V_3p60V_125C (missed)
   * - sequencing stress headroom
     - -0.182 V at typ_1p20V_3p30V_25C (missed)
   * - switches within 10 ns
     - at every point
   * - worst settled delay, tt
     - 1.44 ns (missed)
   * - delay 10 ns after the opposite edge, tt
     - 9.45 %
   * - DC node shift
     - 0.073 V at ss_1p08V_3p60V_m40C (missed)
   * - static VDDH current, tt
     - 1.73 nA
   * - VDDH energy of one 50 MHz cycle, tt
     - 0.343 pJ

Its reservoir is gated from vn, so it drags vb below VSS while VDD ramps down, which breaks the sequencing row; the
minimum-width bias chain runs too little current at -40 C to pin p2. 28 more variants were screened at tt only
(footprints of 47 um2 to 81 um2: biasgate2 without MCB, shared keepers, thin or thick reservoirs, sizing sweeps, no
output stage, thin pull-downs under cascodes), and every one missed the 1.0 ns delay row, from 0.99 / 1.09 ns
without MCB to 2.45 ns. Those screening netlists are not kept. The reason is the same in all of them. The latch and
output PMOS gates swing only down to vb + \|Vtp\| with body effect, about 1.5 V, which leaves about 1 V of
overdrive, and on each edge the latch stalls for 0.5 ns to 1 ns with both latch nodes near 1.8 V to 2.0 V while
the protection source followers fight MPC. By this screen the family needs more than 81 um2 of footprint for the
delay row, and a core whose latch nodes swing further is needed for 65 um2.

The delay bench of the sign-off (benches/delay_lsup_x1.sp, ``python -m iclevelshift.delay lsup_x1 --netlist`` on
each schematic wrapped as lsup_x1) also finds that biasgate2 misses the drive row, which the study does not run:
3.62 ns rise into 100 fF at typ against 2.5 ns (2.21 ns fall). The same run gives 0.969 ns into 10 fF, 5.96 %
history, 2.60 nA and 0.479 pJ, which agree with the study's figures for biasgate2 in the table above. compact
rises into 100 fF in 6.22 ns.

A core with own-well protection
-------------------------------

lift2 (study/lift2.spice) lets the low latch node come further down. MPP1 and MPP2 sit in NWells tied to their
own sources, so they have no body effect to overcome and u1 or u2 falls to about 0.86 V at tt against about 1.5 V
in the vb-gated cores, which gives MPO about 2.4 V of gate drive. vn sits one thick NMOS diode above VDD, fed from
the p1 mirror, which gives the thick pull-downs about 0.6 V more drive and leaves vn near 0.45 V with VDD off. MN1
is 1.8 um and MN2 0.8 um wide, so that the channel charge the vn-gated devices put on vn cancels over a cycle. Its
run for this note at the 21 points (``python -m iclevelshift.study lift2``, then ``--table``) meets every row of
the study:

.. list-table::
   :header-rows: 1

   * - requirement
     - lift2
   * - operating stress headroom
     - 0.069 V at ss_1p08V_3p60V_m40C (MPD4 gate to body)
   * - sequencing stress headroom
     - 0.285 V
   * - switches within 10 ns
     - at every point
   * - worst settled delay, tt
     - 0.829 ns
   * - delay 10 ns after the opposite edge, tt
     - 6.66 %
   * - DC node shift
     - 20 uV
   * - static VDDH current, tt
     - 5.41 nA
   * - VDDH energy of one 50 MHz cycle, tt
     - 0.469 pJ

The sign-off's delay bench on the schematic gives the same 0.829 ns, 6.66 %, 5.41 nA and 0.469 pJ, and 2.47 ns
rise into 100 fF (1.60 ns fall) against the 2.5 ns drive row. The margins are thin: 0.03 ns on the drive row and
0.069 V on the rating at VDDH 3.6 V. Away from the points the rows bind at, history reaches 27 % at -40 C with VDDH
3.0 V and the energy 0.51 pJ to 0.61 pJ at the VDDH 3.6 V points, and the static current is 923 nA at ff, 125 C and
3.6 V. Parasitics, the own wells' junction capacitance on the latch nodes and the sf and fs processes were not run.

Its device footprint is 68.6 um2 (an estimate of 118 um2), and it needs two own NWells. The vb chain and its
reservoir take 17.6 um2 of that, the legs 14.4 um2 and the output 12.0 um2, set by the drive row. The reservoir
holds vb within the rating at 3.6 V, because MPP1 and MPOP change their channel charge on every edge and pull vb
down by 0.1 V to 0.4 V. Trims of lift2 each broke a row: without the pull-down delay 0.53 pJ and 12.6 % history,
with a three-diode chain 638 nA, with smaller protection devices 10.1 % history and 2.61 ns at 100 fF. An earlier
form with a thin capacitor on vn (lift, 74.5 um2) missed only the node shift, by 1.17 V at ss 1.32 V / 3.0 V / -40
C, because the capacitor's gate current outweighs vn's feed there. Own wells on compact alone made the rise faster
but let the latch PMOS win against the weak thick pull-down, with falls of 1.0 ns to 1.8 ns or rises of 1.6 ns
to 4.4 ns.

lift2 is the first core that meets the study's rows and the drive row together on its schematic. By these screens
neither family meets them below about 62 um2 to 65 um2 of footprint, about 105 um2 to 110 um2 estimated with two
own NWells, so the 65 um2 row of lsup_x1 is out of reach of both. The candidates of these screens other than
compact and lift2 are not kept.

Changes to the architecture
---------------------------

The second core departs from the first core's architecture as follows. The cells take the changes over when they
are redrawn, and the stress checker already follows them (doc/stress.rst).

- The PMOS protection is gated from vb, a node made in the cell from VDDH and VSS, and the NMOS protection from
  vn, VDD while VDD is up. Neither is gated on VDD itself, so with VDD off no protection device sits at all of
  VDDH (sequencing headroom 0.129 V at tt against the first core's -0.14 mV).
- A thick NMOS gated on vn, with its source driven by a thin inverter, takes the place of a thin pull-down under a
  VDD-gated thick NMOS.
- Every low node of the latch and the output is held by a mirrored bias current. The static VDDH current of a cell
  therefore includes its bias, which the 10 nA row at tt counts.
- The output pull-down waits for the pull-up to turn off on the falling edge, so the two overlap only briefly.
- The analytic bounds of the stress checker take vb, not VDD, as the gate of the PMOS protection.

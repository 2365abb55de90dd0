levelblock
==========

levelblock is the central block of the library: a small structural design in which kit registers and gates meet
every drawn central cell. It is placed and routed by ORFS on the ihp-sg13g2 platform with our LEF, Liberty and GDS
added, and signoff's routed check judges its DRC and LVS.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - use
   * - clk, rst_n
     - input
     - VDD
     - clock and active-low reset of the five kit registers
   * - din[1:0]
     - input
     - VDD
     - data into the up-shift registers and the switchable group
   * - iso
     - input
     - VDD
     - isolation enable, asserted while the switchable group is off
   * - in_h
     - input
     - VDDH
     - through lsdn_x1 into register r_dn
   * - out_h[1:0]
     - output
     - VDDH
     - registers r_up0 through lsup_x1 and r_up1 through lsupprot_x1
   * - dout
     - output
     - VDD
     - r_dn
   * - aon[1:0]
     - output
     - VDD
     - the switchable group (an XOR2, a NAND2 and a MUX2 of the kit) through isoand_x1 into r_aon0 and r_aon1
   * - VDDH
     - inout
     - supply
     - Metal4 pin at the top edge of the die

block/ports.toml gives the same levels to the level check.

Floorplan and VDDH column
-------------------------

The die is 120.96 um x 113.40 um with a core of 80.64 um x 68.04 um (18 rows of CoreSite) inside the kit's
TopMetal1 and TopMetal2 ring. VDD and VSS follow the platform's own grid. block/floorplan.tcl places every cell
with a VDDH pin before global placement, R0 and locked, one above the other on row pairs whose middle rail is
VDD, each at the x that puts its own Metal2 VDDH track on x = 64.32 um. lsup_x1 and lsupprot_x1 both have their
track 5.76 um from their left edge, so both sit at x = 58.56 um.
Global and detailed placement then see them as fixed blocks, so the multi-height cells never go through OpenROAD's
optimizing detailed placement.

block/vddh.tcl runs after pdngen. It draws one Metal4 stripe, 0.80 um wide at x = 64.32 um, from the lowest VDDH cell
to the top edge of the die, where it carries the VDDH block pin. On each cell's Metal2 VDDH track it places two
Via2 cuts and two Via3 cuts through a 0.40 um x 0.77 um Metal3 pad. The script stops when the VDDH tracks are not in
one column or a VDDH cell is not R0.

The stack is drawn by our own script because pdngen connects only its own shapes and the pins of block macros,
and a Metal2 stripe along the whole column is not possible: lsup_x1 has an inner Metal2 wire across the x of its
VDDH track at y = 0.855 um to 1.145 um.

Level safety
------------

No VDDH-level net may reach a kit cell, so the flow must not buffer those nets. DONT_BUFFER_PORTS is set, and
floorplan.tcl marks every net driven by a VDDH cell and every net into lsdn_x1's A as dont_touch. The level check
(`python -m iclevelshift.levelcheck`) then reads the routed netlist build/block/6_final.v and requires, on every
net, the driver's output level to equal every load's input level. Levels of our cells come from cells/cells.toml,
every kit cell is at VDD, and ports take their level from block/ports.toml. A net with no driver, two drivers, an
unknown cell or pin, an open input or a line it cannot read fails the check. A signal pin tied straight to a supply
is judged at that supply's level: a kit input on VDDH, or a VDDH-level input on VDD, is a mismatch, a tie to VSS
passes at any level, and an output on a supply or two supplies joined fail the check. The routed netlist carries no
supply connections, so the block cannot show such a tie; tests/test_levelcheck.py does.

The fault vddh_into_kit_gate (tests/faults/vddh_into_kit_gate.patch) makes the kit NAND of the switchable group
read out_h[1]. The block is then placed and routed again, and `make level-check` must fail.

Results
-------

These figures come from `make block` followed by `signoff run signoff/iclevelshiftcells.toml`, on 8 cores. The ORFS
run takes about 2 minutes.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - signoff routed: uses
     - isoand_x1, lsup_x1, lsupprot_x1 and lsdn_x1 as now drawn
   * - signoff routed: LVS
     - 1036 devices match
   * - signoff routed: DRC (KLayout, the kit's deck)
     - no violation
   * - level check
     - PASS, 22 nets, 38 loads, 0 mismatches
   * - instances
     - 430, most of them fill cells
   * - ORFS check_antennas after detailed routing
     - 0 net and 0 pin violations

signoff's routed check runs neither antenna nor density rules, and the block has no metal fill.

OpenSTA reads the final netlist, the ORFS SPEF and the SDC with the kit's Liberty and ours at each corner
(`python -m iclevelshift.blocktiming`, written to build/block/timing.txt). The SPEF is ORFS's single extraction,
so every corner uses the same wire parasitics. The clock period is 40 ns, with 20 % of it as input and output delay.

.. list-table::
   :header-rows: 1

   * - corner
     - setup slack (ns)
     - hold slack (ns)
   * - typ_1p20V_3p30V_25C
     - 22.557
     - 0.367
   * - slow_1p08V_3p00V_125C
     - 20.130
     - 0.595
   * - fast_1p32V_3p60V_m40C
     - 27.374
     - 0.245

The worst setup path at the typical corner is r_up1 through u_up1 (lsupprot_x1) to out_h[1]. As a hand
calculation, 40 ns less the 8 ns output delay, 0.158 ns of clock network, 0.189 ns of clock to Q, the 9.095 ns rise
of lsupprot_x1 into the port and 1 ps of wire gives 22.557 ns, the slack that sta prints. lsupprot_x1's fall is
about half its rise in our typical Liberty, so a swapped edge would show as a slack near 27 ns. The up-shifters set
the block's clock: their delay is most of the path, as doc/lsup_x1.rst and doc/lsupprot_x1.rst explain.

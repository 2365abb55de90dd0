isoand_x1
=========

isoand_x1 clamps X to 0 while ISO is asserted. It is an inverter on ISO, a NAND of A and the inverted ISO (isob),
and an output inverter. The isob device sits at the foot of the NMOS stack and the A device above it, so with ISO
asserted the stack is cut and a floating A can only move the node between them. The A PMOS then has VDD on both
sides, because the isob PMOS holds the NAND output at VDD. No stack that A reaches is left uncut.

.. list-table::
   :header-rows: 1

   * - device
     - function
     - W / L (um)
   * - MN0, MP0
     - ISO inverter
     - 0.64 / 0.13, 0.84 / 0.13
   * - MN1, MN2
     - NAND stack, isob at the foot
     - 0.64 / 0.13
   * - MP1, MP2
     - NAND pull-ups
     - 0.84 / 0.13
   * - MN3, MP3
     - output inverter
     - 0.74 / 0.13, 1.12 / 0.13

The NAND and output devices have the sizes of sg13g2_and2_1, so the drive of X matches the kit's AND.

Layout
------

The cell is 8 sites wide (3.84 um x 3.78 um). The PMOS row is one diffusion strip. The NMOS row breaks once,
between the NAND stack and the output inverter, because the NAND output is not a source of any other NMOS. ISO lands
on a poly pad below the NMOS row, and the A, isob and inner-node pads sit in the band between the rows, each pulled
left of its gate so that the diffusion column on its right can pass. The pins are on Metal1 and each holds a Via1
on a routing track (ISO at x = 0.48 um, A at 1.92 um, X at 3.36 um).

The whole-library sign-off (`signoff run signoff/iclevelshiftcells.toml`) gives an area of 14.515 um2, against
9.072 um2 for sg13g2_and2_1. The ISO inverter adds two devices, and placing the X and A pins on tracks leaves a
0.48 um margin at the left edge, so the cell is three sites wider than the kit's AND.

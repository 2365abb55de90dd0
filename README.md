# iclevelshiftcells

Voltage-crossing row cells for IHP SG13G2: up-shifters from VDD (1.2 V) to VDDH (3.3 V), down-shifters from VDDH
levels into the VDD domain, and isolation clamps. They sit in the kit's 3.78 um CoreSite rows beside
sg13g2_stdcell, one row tall or two rows tall for cells with VDDH. Every layout is drawn by our own klayout.db code on
a row template that reads its numbers from the kit's rule deck and cells.

| cell | function | supplies | rows | state |
| --- | --- | --- | --- | --- |
| isoand_x1 | X = A & !ISO | VDD, VSS | 1 (6 sites) | drawn, characterised; DRC, abutment, LVS, extraction, LEF, logic, Liberty and arcs pass |
| lsup_x1 | X = A, VDD to VDDH | VDD, VDDH, VSS | 2 (21 sites) | drawn, characterised; DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs and stress pass; bound error missed at fast; slow (doc/lsup_x1.rst) |
| lsdn_x1 | X = A, VDDH levels to VDD | VDD, VSS | 1 (15 sites) | drawn, characterised; DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs and stress pass |
| lsupprot_x1 | X = A, VDD to VDDH, two stages | VDD, VDDH, VSS | 2 (26 sites) | drawn, characterised; DRC, abutment, LVS, extraction, LEF, logic, Liberty and stress pass; one arcs energy item missed (a leakage-held node); bound error missed at fast; slow (doc/lsupprot_x1.rst) |

signoff/pending lists every item that is still open.

## Commands

The machine must already have make. Both commands then set up a fresh Debian machine of the project's kind: they
apt-get install what is missing (patch, rsync, git, python3-venv), make a virtual environment in .venv and pip
install the project into it. They also check that PDK_ROOT holds the kit folders that the writers read, and stop
with one line naming the first folder that is missing.

```
make          # build the views and sign off the library
make test     # run the test suites
```

`make` builds the GDS (build/gds), the LEF (build/lef), the extracted netlists (build/extracted), the Liberty of
each corner (build/lib) and the Verilog models (build/verilog), then runs `signoff run signoff/iclevelshiftcells.toml`. The sign-off starts only when every
view in build/ is newer than its sources, and a step that fails stops `make` before it. `make -j` gives the same
result, and CI builds with `make -j4 build`, which lets the stress runs of the datasheets go beside the
characterisation. The writers write a temporary file and rename it into place, so a failed step leaves no partial view.
`make views` copies the rebuilt LEF, Liberty and Verilog over the committed lef/, lib/ and verilog/, which the
sign-off holds equal to the build.

`make datasheets` writes one page for each cell (build/datasheets, copied to doc/datasheets by `make views`)
from the built Liberty, LEF and GDS, the kit's Liberty and LEF, stress runs of `python -m iclevelshift.stress
CELL --corner CORNER` in build/stress, and runs of each cell's delay bench at the typical corner, `python -m
iclevelshift.delay CELL` in build/delay (`make delay`, doc/delay.rst). The layout picture beside each page is
rendered at build time and is not committed.

`make study` measures every candidate core in study/ at the 21 supply points of the up-shifter core study (the
three corners, and VDD 1.32 V / VDDH 3.0 V and VDD 1.08 V / VDDH 3.6 V at each process and at -40, 25 and 125 C) on
its schematic, and writes build/study/table.md and one points.csv a candidate (doc/upshifter_study.rst). It is a
design-stage run and is not part of `make` or CI.

`make block` places and routes block/ (levelblock, doc/block.rst) with ORFS from `FLOW_HOME` (default
/opt/orfs/flow) into build/block, runs the level check on its final netlist and times it with OpenSTA at the three
corners (build/block/timing.txt). `make` builds the block before the sign-off, whose routed check judges its DRC and
LVS.

The Liberty comes from our own characteriser, which runs ngspice on the extracted netlists at the three corners of
the sign-off configuration, one thread per run and `JOBS` runs at once (default: the core count). Delays and slews
are taken on each pin's own rail, and the Verilog path delays are the typical tables at 0.1 ns and 10 fF
(doc/characterisation.rst).

The LEF carries antenna figures measured on the layout, in the kit's form: ANTENNAGATEAREA on every input
(W x L of the gates on its net, under ANTENNAMODEL OXIDE1 for thin and OXIDE2 for thick oxide) and ANTENNADIFFAREA
on every output. The kit's technology LEF gives antenna ratios for OXIDE1 only. The LEF writer also stops on an
input pin narrower than 0.33 um with less than 0.30 um of free Metal1 beside it (doc/row_template.rst).

## Tools

The project needs `signoff`, the sign-off command of this machine, and the EDA tools it drives (KLayout, Magic,
Netgen, ngspice, OpenSTA, Yosys), as well as Icarus Verilog, OpenROAD-flow-scripts and the ihp-sg13g2 kit under PDK_ROOT (default
/opt/pdk). The characteriser runs the same ngspice. These come with the machine and are not installed by the
Makefile, which stops with the name of a missing tool. Only a
sign-off whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending, and `make` exits 0 on it as well. When ../shared/lock is there, `signoff run` also compares
signoff/iclevelshiftcells.limits.toml with the locked copy in it (`make lock` copies the locked files in).

The stress checker (`python -m iclevelshift.stress CELL`, doc/stress.rst) is the project's own check of gate
stress against the device ratings. signoff runs it at every corner as the benches stress_CELL.

Extraction is Magic's, through `signoff extract`, because the sign-off simulates that netlist. The klayout-pex
package is not used.

## Layout

| path | contents |
| --- | --- |
| cells/CELL/ | schematic netlist (CELL.cdl) and layout code (CELL.py) |
| cells/cells.toml | pins, levels, supplies, function and nearest kit cell of every cell |
| iclevelshift/ | row template, drawing helpers, the input zone and wiring that every up-shifter shares (upshifter.py), PCell library, GDS, LEF, Liberty and Verilog writers, characteriser, stress checker and threshold sweeps, operating-point check, core study and area estimate, antenna and pin-access measurement, level check, block timing and datasheet generator |
| benches/ | ngspice decks of the benches that signoff and the tests run |
| block/ | levelblock, its ORFS configuration, SDC, power grid and VDDH column scripts, and port levels |
| lef/, lib/, verilog/ | generated views, committed |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| study/ | candidate up-shifter cores as schematic netlists and the study's deck templates (doc/upshifter_study.rst) |
| tests/ | pytest suites, tests/cases (own inputs), tests/fixtures, tests/faults |
| doc/ | design notes, the design review and the datasheets (doc/datasheets, generated) |

The layouts are also available as the PCell library iclevelshiftcells in KLayout (`iclevelshift.pcells.CellLibrary`).

# iclevelshiftcells

Voltage-crossing row cells for IHP SG13G2: up-shifters from VDD (1.2 V) to VDDH (3.3 V), down-shifters from VDDH
levels into the VDD domain, and isolation clamps. They sit in the kit's 3.78 um CoreSite rows beside
sg13g2_stdcell, one row tall or two rows tall for cells with VDDH. Every layout is drawn by our own klayout.db code on
a row template that reads its numbers from the kit's rule deck and cells.

| cell | function | supplies | rows | state |
| --- | --- | --- | --- | --- |
| isoand_x1 | X = A & !ISO | VDD, VSS | 1 | drawn, DRC, abutment, LVS, extraction, LEF and logic pass |
| lsup_x1, lsdn_x1, lsupprot_x1 | level shifters | VDD, VDDH, VSS | 2 or 1 | not drawn yet |

signoff/pending lists every item that is still open.

## Commands

Both commands set up a fresh Debian machine of the project's kind themselves: they apt-get install what is
missing (make, patch, rsync, git, python3-venv), make a virtual environment in .venv and pip install the project
into it.

```
make          # build the views and sign off the library
make test     # run the test suites
```

`make` builds the GDS (build/gds), the LEF (build/lef), the extracted netlists (build/extracted) and the Verilog
models (build/verilog), then runs `signoff run signoff/iclevelshiftcells.toml`. `make views` copies the rebuilt LEF
and Verilog over the committed lef/ and verilog/, which the sign-off holds equal to the build.

## Tools

The project needs `signoff`, the sign-off command of this machine, and the EDA tools it drives (KLayout, Magic,
Netgen, ngspice), as well as Icarus Verilog and the ihp-sg13g2 kit under PDK_ROOT (default /opt/pdk). These come
with the machine and are not installed by the Makefile, which stops with the name of a missing tool. Only a
sign-off whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending.

Extraction is Magic's, through `signoff extract`, because the sign-off simulates that netlist. The klayout-pex
package is not used.

## Layout

| path | contents |
| --- | --- |
| cells/CELL/ | schematic netlist (CELL.cdl) and layout code (CELL.py) |
| cells/cells.toml | pins, levels, supplies, function and nearest kit cell of every cell |
| iclevelshift/ | row template, drawing helpers, PCell library, GDS, LEF and Verilog writers |
| lef/, verilog/ | generated views, committed |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suites, tests/cases (own inputs), tests/fixtures, tests/faults |
| doc/ | design notes and the design review |

The layouts are also available as the PCell library iclevelshiftcells in KLayout (`iclevelshift.pcells.CellLibrary`).

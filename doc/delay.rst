Delay benches
=============

Each central cell has a delay bench, benches/delay_CELL.sp, that signoff runs on the extracted netlist for the rows
of the sections DELAY AND DRIVE and UP-SHIFTER CORE of the locked limits. Those rows hold at the typical corner
only, as the lock gives them. The same decks run outside signoff through ``python -m iclevelshift.delay CELL``
(``make delay``), which puts the corner's models, temperature and parameters, the configuration's [spice] options,
the kit's sg13g2_stdcell netlist and the cell's extracted netlist after the deck's title, as signoff does. Those
runs feed the datasheets (doc/datasheets) and tests/test_delay.py.

What the benches do
-------------------

- A VDD-level input comes from sg13g2_buf_1, itself driven by a ramp of 0.1 ns from 20 % to 80 %. A VDDH-level
  input (A of lsdn_x1) comes straight from such a ramp between 0 V and VDDH. Each cell under test has its own
  driver, so that no driver sees two loads.
- Delays run from the cell's pin at half its own rail to X at half its rail; slews are 20 % to 80 %. The worst
  delay (worst_10f_ns, worst_100f_ns) is the slowest rise or fall from any input at 10 fF and at 100 fF. For
  isoand_x1 the A arc is taken with ISO low and the ISO arc with A high.
- The up-shifters start from their DC operating point, the settled state. Two cells at 10 fF each take one edge
  from the settled state and the opposite edge 10 ns later; history_pct is the larger change of the later edge
  against the same edge from the settled state, in percent of the latter. The cells at 100 fF take one edge only,
  because the first core's rise into 100 fF takes longer than 10 ns.
- iddh_static_na is the larger VDDH current of the two static states, read at the operating point (t = 0) of the
  two 10 fF cells, each on its own VDDH source.
- energy_pj is the VDDH energy of one cycle of a 50 MHz square wave into 10 fF, the mean of the second and third
  cycles, so that the rest before the first edge is left out.
- The nearest kit cell (cells/cells.toml) takes the same inputs and loads in the same bench; its figures are
  printed as kit_*, and the datasheets set them beside ours. It comes from the kit's SPICE netlist, which has no
  wiring capacitance. For the up-shifters its static current and energy are those of VDD, its only supply.

The 0.1 ns ramp is at the buffer's input. At the cell's pin the buffer gives 0.017 ns to 0.029 ns (20 % to 80 %)
in the runs below, so the delays of the VDD-level inputs are those of that slew, not of a 0.1 ns one. The
Liberty comparisons below read the tables at the pin's own slew.

The skew benches (benches/skew_CELL.sp) serve the rows lsup_x1_switch_range and lsupprot_x1_switch_range. Two
cells start from their operating points, one with A low and one with A high, and each takes one edge of a 0.1 ns
ramp on A. switched is 1 when the first X has passed 90 % of VDDH and the second has passed below 10 % of it, 10
ns after A's edge. signoff runs them at every corner with each combination of -40, 25 and 125 C, VDD 1.08 V and
1.32 V, and VDDH 3.0 V and 3.6 V (36 points a cell). The delay measures of an edge that does not come are listed
in the bench's may_fail; switched does not use them. tests/test_skew.py runs the same decks at the two skewed
pairs of case C2.

Results at the typical corner
-----------------------------

From ``signoff run signoff/iclevelshiftcells.toml --only spec`` on the commit that added the benches:

.. list-table::
   :header-rows: 1

   * - cell
     - worst, 10 fF
     - worst, 100 fF
     - history
     - static VDDH
     - energy
   * - isoand_x1
     - 0.120 ns
     - 0.638 ns
     -
     -
     -
   * - lsdn_x1
     - 0.225 ns
     - 0.426 ns
     -
     -
     -
   * - lsup_x1
     - 7.847 ns
     - 17.51 ns
     - 91.2 %
     - 0.030 nA
     - 0.681 pJ
   * - lsupprot_x1
     - 8.618 ns
     - 17.72 ns
     - 91.1 %
     - 0.031 nA
     - 0.726 pJ

isoand_x1 and lsdn_x1 meet their rows; so do both up-shifters' static currents. The up-shifters miss delay,
drive, history, energy and switch_range, which the first core cannot meet (doc/upshifter_study.rst). Those rows
stand in signoff/pending with their figures until the second core is drawn. switch_range fails at 18 of 36
points for lsup_x1 and 17 of 36 for lsupprot_x1; the points are listed there.

Comparisons
-----------

signoff simulates the Liberty again, but none of these figures, so each kind is compared once with a second
simulation or a hand calculation, in tests/test_delay.py.

- Made-up cells (tests/cases/delay/made_up_cells.spice) built of behavioural switches with set resistances, run
  through the same decks. Each delay is ln 2 x R x C within 2 %, with the slower edge first and then second; the
  history of the up-shifter's made-up memory is 100 x k x exp(-10 ns / 500 ns) within 1 point, with the larger
  change on the rise and then on the fall; the static current is G x VDDH within 1 % in both orders; and the
  energy of a cycle is C x VDDH^2 plus the conductances' share within 2 %. isoand_x1's worst delay is found on
  either input.
- The drawn cells against our typical Liberty, each edge at its own pin slew and load: the delays agree within
  10 % or 10 ps, whichever is more. In a run of the test the largest difference was isoand_x1's ISO to X fall at
  10 fF, 12 % or 5.6 ps (0.051 ns against 0.045 ns), where the buffer's edge is least like the Liberty's straight
  ramp; every other edge of every cell was within 0.4 %. At one of the two loads each arc's rise and fall differ
  by more than 40 % (lsdn_x1 at 10 fF, the others at 100 fF), so a swapped edge would fail.
- The static currents of the two states against the Liberty's VDDH leakage of the same state: 0.0180 nA and
  0.0305 nA for lsup_x1, equal to four places.
- The kit buffer's 50 MHz VDD energy against C x VDD^2 plus its Liberty's internal energy: 0.0261 pJ against
  0.0260 pJ.
- The up-shifter bench against the core study's own decks (study/edges.sp, study/energy.sp) on biasgate2's
  schematic wrapped as lsup_x1: 0.969 ns, 5.96 % history, 2.596 nA and 0.479 pJ from the bench
  (``python -m iclevelshift.delay lsup_x1 --netlist``), against 0.9691 ns, 5.955 %, 2.596 nA and 0.479 pJ in the
  study's table (doc/upshifter_study.rst). That run is not in the tests.
- The up-shifters' energy against C x VDDH^2 plus our Liberty's internal energy of the two edges does not agree:
  0.68 pJ against 2.46 pJ for lsup_x1 and 0.73 pJ against 2.09 pJ for lsupprot_x1. The Liberty's edges start
  from the settled state, where the first core's fall takes 7.8 ns of contention, and at 50 MHz each fall comes
  10 ns after a rise and takes 0.7 ns. This is a listed miss (miss:energy_against_liberty), two strict expected
  failures; the made-up cell above carries the energy's check.

Not run
-------

- The delay rows and these figures at the slow and fast corners, which the lock does not ask for; the Liberty
  carries those corners.
- History and energy at 100 fF, and slews other than the buffer's.
- The kit cells from an extracted layout.

Characterisation
================

The Liberty files in lib/ come from our own characteriser (``python -m iclevelshift.characterise``). It writes
plain ngspice decks around the netlist that ``signoff extract`` leaves in build/extracted, so the tables describe
exactly the netlist that the sign-off simulates again. Each deck runs in batch mode with one thread in its own
folder under build/char/CORNER/CELL/runs, and a pool of ``JOBS`` workers (default: the core count) runs them. The
models are the kit's corner libraries (cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerDIO) with the PSP103
OSDI files loaded from a .spiceinit written into each run folder. HOME is pointed at the run folder, so no user's
own .spiceinit is read.

``python -m iclevelshift.liberty`` then writes lib/iclevelshiftcells_CORNER.lib from the data in build/char, and
``python -m iclevelshift.verilog`` takes the Verilog path delays from the typical Liberty. ``make lib`` runs both
for every corner of signoff/iclevelshiftcells.toml, and ``make views`` copies the result into lib/.

Measurements
------------

Every figure is taken on the pin's own rail, which cells/cells.toml names as the pin's level. An up-shifter's
input delay threshold is therefore 50 % of VDD and its output threshold 50 % of VDDH, and the Liberty says the
same through ``voltage_map`` and ``related_power_pin``.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input at 50 % of its rail to output at 50 % of its rail
   * - slew
     - output from 20 % to 80 % of its rail (either order for a fall)
   * - input slew
     - the 20 % to 80 % time of a straight ramp, whose full swing lasts slew / 0.6
   * - energy
     - charge from each supply times its voltage over the window of one edge, less that supply's leakage over
       the window, and less C_load x V^2 on an output rise from the output's own supply
   * - leakage
     - static power in every input state, from every supply and from every high input (gate leakage drawn from
       the driver, booked to the rail of that input)
   * - capacitance
     - charge into the input over its swing, at the nominal slew and load, in every state of the other inputs;
       the largest per edge, and their mean as ``capacitance``

Each run makes one edge of one input from the settled DC state before it, with the other inputs held, as the
sign-off's own re-simulation does. This matters for both up-shifters, whose latch node held by leakage alone (u1,
and e1 of lsupprot_x1) keeps drifting long after the output has switched. Their delay therefore depends on how long
the input rested, and an edge 10 ns after the opposite one comes out up to 91 % faster at typ (history rows in
signoff/pending).

A run's window must end with its output within 2 % of the rail and with every supply current back within 1 % of
its peak, counted from its leakage. A run that misses either, or whose output has not crossed its thresholds within
the window, is run again with the window doubled, up to three times, and then stops the characterisation. The
window starts at the input ramp plus ``settle_ns`` of cells/cells.toml (1 ns unless given; 12 ns for lsup_x1)
plus 60 ps per fF of load per drive. Thresholds crossed out of order, an error line or any other failed measure
stop the characterisation at once. ngspice's note that one gmin stepping method failed is not taken as an error,
because ngspice then tries the next one and says so if that fails too. A delay whose ``when`` allows several states
of the other inputs takes the slowest state, and its slew and energy come from that state.

The decks use ``method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6`` and a largest time step of 5 ps (or 1/2000 of
the window when that is longer, which happens only for lsup_x1), cut to a tenth of the input ramp when that is
shorter, but never below 1 ps. Measures interpolate between time points, so a coarser
step moved the nominal delay of isoand_x1 by about 1 ps in a trial.

Grid
----

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - input slew (ns)
     - 0.01, 0.04, 0.1, 0.3, 1.0
   * - load (pF, drive 1)
     - 0.001, 0.004, 0.01, 0.03, 0.1

Loads scale with the drive in cells/cells.toml. The nominal point, at which the input capacitance is measured
and from which the Verilog path delays are taken, is 0.1 ns and 0.01 pF.

A static timing analyser reads a table between its points by bilinear look-up, and every delay and slew table
must re-simulate within 5 % or 2 ps there as well as on its points. After the 5 x 5 grid the characteriser
therefore probes the midpoint of every edge and the centre of every cell of the table, and reads each probe from
the table as the analyser would. A probe that misses its look-up by more than 4 % of the smaller of the two and
by more than 1.6 ps puts its slew or its load on the grid, whichever it lies off. A centre that misses puts on
the one axis that alone would bring it within that limit, judged from the probes of its cell's edges, and both
where neither would. The missing points are measured and the new cells are probed in turn. The probes are held
to 0.8 of the limit because a point between two probes can miss by a little more than either. A table that still
misses after four such rounds stops the characterisation. The energy tables of an arc share its grid.

Run of this commit
------------------

``make lib`` on 8 cores took 13 min 37 s of wall time and 94 min of CPU time, nearly all of it ngspice. Per
corner, isoand_x1 takes 548 to 600 runs (both edges at every grid and probe point of its two arcs, 4 leakage and
8 capacitance runs), lsup_x1 202, lsupprot_x1 202 to 238 and lsdn_x1 238 to 378. The probes added these points
to the 5 x 5 grid:

.. list-table::
   :header-rows: 1

   * - arc
     - typ
     - slow
     - fast
   * - isoand_x1 A to X
     - slew 0.65 ns
     - slews 0.2, 0.65 ns
     - slew 0.65 ns
   * - isoand_x1 ISO to X
     - slews 0.2, 0.65 ns; loads 20, 65 fF
     - slews 0.2, 0.65 ns; loads 20, 65 fF
     - slews 0.07, 0.2, 0.65 ns; loads 20, 65 fF
   * - lsup_x1 A to X
     - load 65 fF
     - load 65 fF
     - load 65 fF
   * - lsupprot_x1 A to X
     - load 20 fF
     - loads 20, 65 fF
     - load 20 fF
   * - lsdn_x1 A to X
     - slews 0.2, 0.475, 0.65 ns
     - slews 0.2, 0.65 ns
     - slews 0.2, 0.475, 0.65, 0.825 ns; load 20 fF

Every table entry of the former Liberty and every figure outside the tables came out as before.

The sign-off's arcs check simulated the tables again at its own grid points and bends, with every delay and slew
item within its 5 % or 2 ps. The largest difference was the fast corner's ISO to X fall slew of isoand_x1 at
0.07 ns and 4 fF (26.38 ps in the table, 25.81 ps in its run). Its leakage items agree in every state, and its
energy items within 1 % but for the lsupprot_x1 item listed in signoff/pending. The sign-off re-simulates on
grid points and bends only, so tests/test_between_points.py re-simulates the extracted cells between grid points
with its own decks (tests/cases/between_*.sp): isoand_x1 ISO to X fall at 0.6 ns and 60 fF at all three corners
and lsup_x1 A to X rise at 0.02 ns and 60 fF at typ, each within 5 % or 2 ps of the look-up.

A second, hand-written deck (tests/cases/isoand_x1_arc.sp, run by tests/test_hand_deck.py) measures the ISO to X
arc at the nominal point with ``trig`` and ``targ`` measures and compares it with the typical table.

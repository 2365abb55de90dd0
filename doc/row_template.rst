Row template
============

Every cell is drawn on the row template of iclevelshift/template.py, which matches sg13g2_stdcell. The template
reads its numbers when it runs: rule values from the kit's rule table and the DigiBnd checks of sg13g2_maximal.drc,
the site from the kit LEF, and the rail, tap and NWell positions from sg13g2_stdcell.gds. A missing or unreadable
value stops the build.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - source
   * - site, row height
     - 0.48 um, 3.78 um
     - CoreSite in sg13g2_stdcell.lef
   * - Metal1 rails
     - 0.44 um, centred on the row edges
     - kit cells, most common
   * - tap Activ under the rails
     - 0.15 um each side of the rail line
     - kit cells, widest
   * - NWell of a one-row cell
     - y from 1.75 um to 4.17 um, 0.24 um past each side edge
     - kit cells, most common

Rules for every cell
--------------------

These hold for every cell drawn from now on, on top of the kit's DRC.

- Signal pins are on Metal1, and each is crossed by a vertical routing track (x = 0.48k inside the cell, the side
  edges excluded).
- Every input pin is at least 0.33 um wide where a Via1 lands on it (a rectangle at least 0.21 um tall), or has
  0.30 um of free Metal1 beside it, up to the cell edge. The router then has room to move the via off the track.
  The LEF writer stops on a pin that breaks this rule (iclevelshift/pins.py, tests/test_pins.py).
- Cells one row tall keep the kit's NWell extent above, so a kit cell beside them merges its well with theirs, and
  a one-site gap between them closes.
- Tap contacts sit on the site-centred grid (x = 0.24 + 0.48k), so taps of abutted cells merge or stand a full site
  apart.

The thick-oxide windows and the VDDH island of two-row cells are derived by the same code and are tested in
tests/test_template.py against a hand calculation from the deck values.

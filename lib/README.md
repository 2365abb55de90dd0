# Liberty

lib/iclevelshiftcells_CORNER.lib, one file per corner, written by the characteriser from ngspice runs on the
extracted netlists and committed with it. None is written yet.

# Planted faults

Each fault of the specification is a patch here, applied with `patch -p1` to a copy of the project by signoff's
faults check. Its first lines say that it is a deliberate test bug. The patches come with the part they test and
are listed as `[[fault]]` entries in signoff/iclevelshiftcells.toml.

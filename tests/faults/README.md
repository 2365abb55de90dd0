# Planted faults

Each fault of the specification is a patch here, applied with `patch -p1` to a copy of the project by signoff's
faults check. Its first lines say that it is a deliberate test bug. The patches come with the part they test and
are listed as `[[fault]]` entries in signoff/iclevelshiftcells.toml.

lsdn_half_pullup.patch is not named by the specification. It draws lsdn_x1's output pull-up at half width, the
case a random fault draw found passing every check before the delay benches existed, and must fail the row
lsdn_x1_drive.

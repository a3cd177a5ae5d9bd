# --------------------------------------------------------------------------
# balun_layout_no_gap.toml
# Balun layout table without its gap
# --------------------------------------------------------------------------

# The pair, mirror and tail are drawn from the tables that sign them off,
# and every capacitor and device from the committed schematic.

schematic  = "balun/balun.spice"
pair       = "cells/diff_pair/balun_pair.toml"
mirror     = "cells/cascode_mirror/balun_mirror.toml"
tail       = "cells/emitter_array/tail.toml"

ring_width = 0.5     # um, substrate ring of each group
ring_gap   = 1.0     # um, group to its ring
well_ring  = 1.0     # um, n-well ring of each pmos group
outer_ring = 2.0     # um, the block's substrate ring
channel    = 12.0    # um, routing channel between the rows of the core
axis_gap   = 8.0     # um, half the space on the axis between mirrored cells
power      = 0.6     # um, width of the supply routes
signal     = 0.3     # um, width of the signal routes

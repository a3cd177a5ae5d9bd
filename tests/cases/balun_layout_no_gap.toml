# --------------------------------------------------------------------------
# balun_layout_no_gap.toml
# Balun layout table without its gap
# --------------------------------------------------------------------------

# The pair, mirror and tail are drawn from the tables that sign them off,
# and every capacitor and device from the committed schematic.

schematic   = "balun/balun.spice"
pair        = "cells/diff_pair/balun_pair.toml"
mirror      = "cells/cascode_mirror/balun_mirror.toml"
tail        = "cells/emitter_array/tail.toml"

ring_width  = 0.5     # um, substrate ring of each group
ring_gap    = 1.0     # um, group to its ring
well_ring   = 1.0     # um, n-well ring of each pmos group
outer_ring  = 2.0     # um, the block's substrate ring
channel     = 12.0    # um, routing channel between the rows of the core
axis_gap    = 8.0     # um, half the space on the axis between mirrored cells
bias_lift   = 16.0    # um, rise of the bias chain's nmos group above its row
bus         = 6.0     # um, width of each capacitor's bottom-plate bus
port        = 4.0     # um, side of the RFIN, OUTP and OUTN ports

# Routes
signal      = 0.3     # um, bias routes
rf          = 2.0     # um, routes that carry signal current
gate        = 1.0     # um, routes to the gates of the pair and of balun 2
ties        = 0.6     # um, substrate ring ties on Metal3 and Metal4
segment     = 10.0    # um, longest piece of a long pin that one landing serves

# Supplies on TopMetal1 and TopMetal2. TM2.bR asks 5 um of space beside a
# line wider than 5 um, so the supply lines stay under that width.
supply      = 4.8     # um, width of VDD and VSS
supply_step = 1.0     # um, grid step of the supply routes
drop        = 3.0     # um, widest cut stack from a supply onto a pin

# --------------------------------------------------------------------------
# group_no_device.toml
# device_group demo that gives rings and no device
# --------------------------------------------------------------------------

ring_width = 0.5
ring_gap   = 1.0

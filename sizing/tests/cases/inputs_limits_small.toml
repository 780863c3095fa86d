# ----------------------------------------------------------------------
# inputs_limits_small.toml    Two corners and two rows, all keys given
# ----------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.5
temp    = 125

[[spec]]
name      = "offset_sigma"
about     = "Input offset, one sigma"
figure    = "offset.offset_mv"
statistic = "sigma"
samples   = 40
corners   = ["tt"]
min       = 0
max       = 12
unit      = "mV"

[[spec]]
name    = "offset_low_vdd"
about   = "Offset at 1.2 V"
figure  = "offset.offset_mv"
corners = ["ss_hot", "tt"]
at      = {vdd = 1.2}
stretch = true

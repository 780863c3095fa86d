# ----------------------------------------------------------------------
# inputs_limits_corner_vdd.toml    The corner tt has a supply in words
# ----------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = "nominal"
temp    = 27

[[spec]]
name   = "delay_tt"
figure = "sense.delay_ps"
max    = 300

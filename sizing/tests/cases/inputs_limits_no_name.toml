# ----------------------------------------------------------------------
# inputs_limits_no_name.toml    The second row has no name
# ----------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "delay_tt"
figure = "sense.delay_ps"
max    = 300

[[spec]]
figure = "sense.energy_fj"
max    = 100

# ----------------------------------------------------------------------
# inputs_limits_garbled.toml    A row cut off in its array on line 8
# ----------------------------------------------------------------------

[[spec]]
name    = "delay_tt"
figure  = "sense.delay_ps"
corners = ["tt"
max     = 300

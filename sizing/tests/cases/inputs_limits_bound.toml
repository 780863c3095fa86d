# ----------------------------------------------------------------------
# inputs_limits_bound.toml    The row kickback has a bound in words
# ----------------------------------------------------------------------

[[spec]]
name   = "kickback"
figure = "kickback.kickback_mv"
max    = "fifty"
unit   = "mV"

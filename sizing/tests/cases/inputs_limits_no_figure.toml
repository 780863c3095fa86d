# ----------------------------------------------------------------------
# inputs_limits_no_figure.toml    The row delay_ss has no figure
# ----------------------------------------------------------------------

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.5
temp    = 125

[[spec]]
name    = "delay_ss"
corners = ["ss_hot"]
max     = 800

# ----------------------------------------------------------------------
# inputs_limits_unknown_corner.toml    A row names the unknown corner ss_cold
# ----------------------------------------------------------------------

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.5
temp    = 125

[[spec]]
name    = "misread_ss"
figure  = "misread.misreads"
corners = ["ss_hot", "ss_cold"]
max     = 0

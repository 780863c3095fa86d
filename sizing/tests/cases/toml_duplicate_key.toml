# ----------------------------------------------------------------------
# toml_duplicate_key.toml    The key max given twice, again on line 8
# ----------------------------------------------------------------------

[[spec]]
name = "delay_tt"
max  = 300
max  = 310

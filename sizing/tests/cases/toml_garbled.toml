# ----------------------------------------------------------------------
# toml_garbled.toml    A key without an equals sign on line 7
# ----------------------------------------------------------------------

[[corner]]
name = "tt"
vdd 1.8

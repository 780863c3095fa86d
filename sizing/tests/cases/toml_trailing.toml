# ----------------------------------------------------------------------
# toml_trailing.toml    Text after a value on line 5
# ----------------------------------------------------------------------

kit = "sky130" extra

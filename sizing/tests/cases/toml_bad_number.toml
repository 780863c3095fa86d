# ----------------------------------------------------------------------
# toml_bad_number.toml    A value of two decimal points on line 6
# ----------------------------------------------------------------------

[[corner]]
vdd = 1.8.2

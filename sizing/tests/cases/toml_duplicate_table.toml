# ----------------------------------------------------------------------
# toml_duplicate_table.toml    The table library opened twice, again on line 8
# ----------------------------------------------------------------------

[library]
parasitics = "rc"

[library]
cells = ["sa_latch"]

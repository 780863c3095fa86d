# ----------------------------------------------------------------------
# toml_unterminated_table.toml    An inline table left open on line 6
# ----------------------------------------------------------------------

[[spec]]
at = {vdd = 1.2
max = 0

# ----------------------------------------------------------------------
# toml_unterminated_string.toml    A string left open on line 6
# ----------------------------------------------------------------------

[[spec]]
name = "offset_sigma
max  = 12

# ----------------------------------------------------------------------
# toml_unterminated_array.toml    An array opened on line 6, never closed
# ----------------------------------------------------------------------

[[spec]]
corners = ["ss_hot",
           "ff_cold"
max = 0

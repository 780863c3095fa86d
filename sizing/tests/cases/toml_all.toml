# ----------------------------------------------------------------------
# toml_all.toml    Every form the TOML reader accepts
# ----------------------------------------------------------------------

include = "signoff/sense_amp.limits.toml"
kit     = "sky130"   # trailing comment
quoted  = "tab\tquote\" slash\\ \u00b5m"
literal = 'C:\path'
count   = 40
negative = -40
signed  = +7
grouped = 1_000
voltage = 1.8
small   = 5e-15
tiny    = 2.5E-3
on      = true
off     = false
empty   = []
"spaced key" = "spaced"

# Arrays over lines, with comments and a trailing comma
corners = [
    "tt",      # typical
    "ss_hot",
    # no ff_cold here
    "ff_cold",
]
numbers = [1, 2.5, -3]
nested  = [[1, 2], ["a"]]
at      = {vdd = [1.2, 1.35], temp = -40, label = "low, cold", inner = {x = 1}}
none    = {}

[library]
parasitics = "rc"
cells      = ["sa_latch", "sram_6t"]

[[corner]]
name = "tt"
vdd  = 1.8

[[corner]]
name = "ss_hot"
vdd  = 1.5

[vars]
point = ""

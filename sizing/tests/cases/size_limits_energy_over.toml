# ----------------------------------------------------------------------
# size_limits_energy_over.toml    Limits with energy just over the least reachable
# ----------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

# Every cell is signed off on RC extraction, because C-only extraction
# read delay_tt 16 ps fast on the first layout.
[library]
parasitics = "rc"

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.5
temp    = 125

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.5
temp    = -40

# ----------------------------------------------------------------------
# Binding rows
# ----------------------------------------------------------------------

[[spec]]
name      = "offset_sigma"
about     = "Input offset, one sigma, 40 mismatch samples"
figure    = "offset.offset_mv"
statistic = "sigma"
samples   = 40
corners   = ["tt"]
max       = 1000
unit      = "mV"

[[spec]]
name    = "misread_ss"
about   = "Misreads at 100 mV bitline differential, every sample, ss 1.5 V 125 C"
figure  = "misread.misreads"
samples = 40
corners = ["ss_hot"]
max     = 0

[[spec]]
name    = "misread_ff"
about   = "Misreads at 100 mV bitline differential, every sample, ff 1.5 V -40 C"
figure  = "misread.misreads"
samples = 40
corners = ["ff_cold"]
max     = 0

[[spec]]
name    = "delay_tt"
about   = "Sense delay, SAE 50% to output 50%, tt 1.8 V"
figure  = "sense.delay_ps"
corners = ["tt"]
reason  = "the specification sets this limit at tt 1.8 V only"
max     = 10000
unit    = "ps"

[[spec]]
name    = "delay_ss"
about   = "Sense delay, SAE 50% to output 50%, ss 1.5 V 125 C"
figure  = "sense.delay_ps"
corners = ["ss_hot"]
reason  = "the specification sets this limit at ss 1.5 V 125 C only"
max     = 10000
unit    = "ps"

[[spec]]
name    = "energy_tt"
about   = "Energy per sense, one full cycle, tt 1.8 V"
figure  = "sense.energy_fj"
corners = ["tt"]
reason  = "the specification sets this limit at tt 1.8 V only"
max     = 132.720
unit    = "fJ"

[[spec]]
name   = "kickback"
about  = "Bitline kickback on a 100 fF bitline"
figure = "kickback.kickback_mv"
max    = 50
unit   = "mV"

[[spec]]
name   = "pattern"
about  = "Write-and-read pattern errors on the trimmed array"
figure = "pattern.errors"
max    = 0

# ----------------------------------------------------------------------
# Stretch rows
# ----------------------------------------------------------------------

[[spec]]
name    = "area"
about   = "Amplifier area"
figure  = "sa_latch.area_um2"
max     = 120
unit    = "um2"
stretch = true

[[spec]]
name    = "leakage"
about   = "Standby leakage, SAE low"
figure  = "standby.leakage_na"
max     = 1
unit    = "nA"
stretch = true

[[spec]]
name    = "misread_low_vdd"
about   = "Misreads at 100 mV bitline differential down to 1.2 V"
figure  = "misread.misreads"
samples = 40
corners = ["ss_hot", "ff_cold"]
at      = {vdd = [1.2, 1.35]}
max     = 0
stretch = true

[[spec]]
name      = "offset_low_vdd"
about     = "Offset mean and three sigma at 1.2 V, for the fitted failure probability"
figure    = "offset.offset_mv"
statistic = "3sigma"
samples   = 40
corners   = ["ss_hot", "ff_cold"]
at        = {vdd = 1.2}
unit      = "mV"
stretch   = true

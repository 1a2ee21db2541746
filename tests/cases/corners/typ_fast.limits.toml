# =============================================================================
# typ_fast.limits.toml : a limits file without the slow corner
# =============================================================================
[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.2
temp    = 25
lib     = ["lib/zurad_typ_1p20V_25C.lib"]

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.32
temp    = -40
lib     = ["lib/zurad_fast_1p32V_m40C.lib"]

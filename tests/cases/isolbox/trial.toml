# ============================================================================
# trial.toml    Extraction trial of the isolated p-well NMOS
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells     = ["iso_trial"]
layout    = "build/gds/{cell}.gds"
schematic = "tests/cases/isolbox/{cell}.spice"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.5
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.2
temp    = 0

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 2.2
temp    = 70

[[spec]]
name   = "area"
figure = "iso_trial.area_um2"
max    = 10000
unit   = "um2"

# ============================================================================
# regions_limits.toml   one corner at one temperature, for check-regions
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
res     = "typ"
cap     = "typ"

[[spec]]
name   = "phase_margin"
figure = "loopgain.pm_deg"
min    = 55
unit   = "deg"
at     = {temp = [27], vcm = [0.3, 1.65, 3.0]}

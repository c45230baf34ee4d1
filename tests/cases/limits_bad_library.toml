# ==============================================================================
# limits_bad_library.toml   Limits with a resistor corner the kit lacks
# ==============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typical"
temp    = 27

[[corner]]
name    = "slow_hot"
res     = "worst"
cap     = "wcs"
temp    = 125

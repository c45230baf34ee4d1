# ==============================================================================
# limits_nokit.toml   Limits naming a kit that is not installed
# ==============================================================================

kind = "analog"
kit  = "nokit"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 3.3
temp    = 27

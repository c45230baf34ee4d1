# ==============================================================================
# limits_garbled.toml   Limits with a line that is not key = value
# ==============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typical"
temp    27

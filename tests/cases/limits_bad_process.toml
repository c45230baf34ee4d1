# ==============================================================================
# limits_bad_process.toml   A corner whose MOS process is not a kit letter
# ==============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typical"
process = "xx"
temp    = 27

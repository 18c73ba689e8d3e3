# study_limits.toml    two corners and a row, written here
kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.2
temp    = 0
res     = "high"
cap     = "high"

[[spec]]
name   = "tune_low"
max    = 915

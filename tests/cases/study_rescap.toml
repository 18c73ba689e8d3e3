# study_rescap.toml    a corner that moves its resistors alone, written here
kind = "analog"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.2
temp    = 0
res     = "high"

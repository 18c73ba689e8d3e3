# study_garbled.toml    a corner temperature that is no number, written here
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
temp    = cold
res     = "high"
cap     = "high"

[[spec]]
name   = "tune_low"
max    = 915

# study_passive.toml    a passive corner that the kit does not have, written here
kind = "analog"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.2
temp    = 0
res     = "nominal"
cap     = "nominal"

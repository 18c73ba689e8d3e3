# loss_limits.toml    rows of one figure at two supplies, written here
kind = "analog"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.2
temp    = 0

[[spec]]
name    = "lowbat_tune_high"
figure  = "tune.f_high_mhz"
min     = 915
at      = {vdd = 1.05}

[[spec]]
name    = "tune_low"
figure  = "tune.f_low_mhz"
max     = 915

[[spec]]
name    = "tune_high"
figure  = "tune.f_high_mhz"
min     = 915

# loss_limits_garbled.toml    a row with a line that is no key = value, written here
kind = "analog"

[[spec]]
name    = "tune_high"
figure  = "tune.f_high_mhz"
min 915

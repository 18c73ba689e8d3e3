# study_spice.toml    simulator options among other tables, written here
include = "signoff/none.limits.toml"

[library]
options = "not these"

[spice]
# solver and tolerance
options = "klu reltol=1e-3"

[[bench]]
name = "tune"

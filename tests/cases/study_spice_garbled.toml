# study_spice_garbled.toml    simulator options without quotes, written here
[spice]
options = klu

# Crossing test configuration that is no TOML

[[corner]
name = "ss_bcs

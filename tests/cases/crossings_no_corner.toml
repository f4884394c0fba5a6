# Crossing test configuration without corners

include = "signoff/salta.toml"
name = "salta_crossings"

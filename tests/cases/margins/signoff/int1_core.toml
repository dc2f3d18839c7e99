include = "signoff/int1_core.limits.toml"

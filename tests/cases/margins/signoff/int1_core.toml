include = "signoff/int1_core_trimmed_limits.toml"

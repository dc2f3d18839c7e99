include = "signoff/sorbit_trimmed_limits.toml"

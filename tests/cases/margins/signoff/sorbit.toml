include = "signoff/sorbit.limits.toml"

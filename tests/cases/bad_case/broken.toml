description = "not TOML at all

include = ["configs/limits.toml", "configs/no_such.toml"]

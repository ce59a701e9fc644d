include = [configs/limits.toml]

# include = "configs/not_read.toml"
include = ["configs/channel.toml"]

[[corner]]
name    = "sf_low_cold"
process = "sf"

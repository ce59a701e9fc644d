include = "configs/limits.toml"  # locked part

[[spec]]
name    = "cm_g1_skew"
figure  = "cm.error_g1_mv"
samples = 8

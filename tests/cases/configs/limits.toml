kind = "models"

[[spec]]
name    = "cm_g1_mismatch"
figure  = "cm.error_g1_mv"
samples = 8

[[spec]]
name    = "cm_g1"
figure  = "cm.error_g1_mv"

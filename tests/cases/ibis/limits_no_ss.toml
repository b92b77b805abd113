kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cwire = 1.5e-16, sigvt = 0.030}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0
params = {rscale = 0.85, cscale = 0.85, cwire = 1.5e-16, sigvt = 0.030}

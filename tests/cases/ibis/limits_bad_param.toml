kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = one, cwire = 1.5e-16}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 100
params = {rscale = 1.15, cscale = 1.15, cwire = 1.5e-16}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0
params = {rscale = 0.85, cscale = 0.85, cwire = 1.5e-16}

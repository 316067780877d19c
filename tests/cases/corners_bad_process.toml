[[corner]]
name = "tt"
process = "nokit"
vdd = 0.70
temp = 25
params = {kr = 1.0, kc = 1.0, cwire = 0.15e-15, sigvt = 0.025}

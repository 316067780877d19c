[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125
params = {kr = 1.15, kc = 1.10, cwire = 0.15e-15}

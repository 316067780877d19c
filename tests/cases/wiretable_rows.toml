[[spec]]
name = "noise"
figure = "ldo.noise_nv"
max = 10
unit = "nV/rtHz"
about = "regulator noise"

[[spec]]
name = "margin"
figure = "ldo.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "offset"
figure = "lock.offset_ps"
min = -5
max = 5
unit = "ps"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 5
unit = "ps rms"
about = "integrated jitter"

[[spec]]
name = "power"
figure = "lock.power_mw"
max = 13
unit = "mW"
about = "supply power"
corners = ["tt"]

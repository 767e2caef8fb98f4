kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {dvdd = 1.2}

[[spec]]
name = "zero_code"
figure = "leakage.zero_code_ua"
max = 0.39
unit = "uA"
about = "pad current at code 0"
at = {vdd = 3.6, temp = 85}

[[spec]]
name = "clamp_powerup"
figure = "clamp_powerup.peak_ua"
max = 100
unit = "uA"

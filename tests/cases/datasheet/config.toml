include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "hbm_charge"
figure = "hbm.charge_ratio"
min = 0.9

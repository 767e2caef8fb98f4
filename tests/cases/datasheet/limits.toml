[[spec]]
name = "dnl"
figure = "linearity.dnl_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "function_typical"
figure = "function.fullscale_ma"
min = 0.98
max = 1.02
unit = "mA"

[[spec]]
name = "inl"
figure = "linearity.inl_lsb"
max = 0.7
unit = "LSB"

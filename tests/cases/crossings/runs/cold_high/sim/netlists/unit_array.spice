* unit_array, extracted
.subckt unit_array S0 VBP AVDD
.ends

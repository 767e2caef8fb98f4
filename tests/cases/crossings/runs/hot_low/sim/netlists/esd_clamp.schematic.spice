.subckt esd_clamp AVDD AVSS
.ends

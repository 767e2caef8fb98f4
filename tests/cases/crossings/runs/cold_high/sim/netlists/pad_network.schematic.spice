.subckt pad_network PAD CORE AVDD AVSS
.ends

.subckt pad_network PAD CORE AVDD AVSS

* The diodes are split with m into short slices of long fingers on a shared
* 0.5 um drain. No slice then passes the junction model's IMAX (2.0 mA nmos,
* 2.45 mA pmos) at a 4 kV peak of 2.7 A. Area and perimeter divide linearly,
* and the slice count leaves the diode unchanged.

* primary diodes
xdp1 PAD AVDD AVDD AVDD sg13_hv_pmos w=2u l=1u ng=1 m=2000 ad=0.5p as=0.5p pd=2u ps=2u   $ 4000 um against the drain series resistance, long channel for low off current
xdn1 PAD AVSS AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 m=1500 ad=0.25p as=0.25p pd=1u ps=1u   $ 1500 um, 1.8 mA a slice at a negative 4 kV peak

* series resistor
xrs PAD CORE AVSS rppd w=20u l=11.3u b=0 m=1   $ 150 ohm, 0.1 mA/um at 2 mA

* secondary diodes
xdp2 CORE AVDD AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 m=100 ad=0.25p as=0.25p pd=1u ps=1u   $ 100 um for the 20 to 35 mA that R_s lets through
xdn2 CORE AVSS AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 m=400 ad=0.25p as=0.25p pd=1u ps=1u   $ 400 um, holds CORE within 1.2 V of AVSS at a 2 kV PAD-to-AVDD stress

.ends pad_network

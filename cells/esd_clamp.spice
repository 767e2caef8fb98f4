.subckt esd_clamp AVDD AVSS

* detector
xr1 AVDD det AVSS rhigh w=1u l=44u b=3 m=1   $ 254 kohm
xc1 det AVSS cap_cmim w=57.7u l=57.7u         $ 5.0 pF, RC 1.27 us at typical
xw1 det AVSS cparasitic c=20f

* first inverter
xp1 n1 det AVDD AVDD sg13_hv_pmos w=60u l=0.5u ng=4 m=1 ad=11.4p as=15.9p pd=61.5u ps=92.1u   $ 15:1 over the nmos puts the trip point at 0.75 AVDD or higher
xn1 n1 det AVSS AVSS sg13_hv_nmos w=2u l=6u ng=1 m=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u

* second inverter
xp2 n2 n1 AVDD AVDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xn2 n2 n1 AVSS AVSS sg13_hv_nmos w=20u l=0.5u ng=4 m=1 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xc2 n2 AVSS cap_cmim w=25.8u l=25.8u   $ 1 pF

* gate driver
xp3 gate n2 AVDD AVDD sg13_hv_pmos w=20u l=0.4u ng=4 m=40 ad=3.8p as=5.3p pd=21.5u ps=32.1u   $ 800 um, gate up before 4 V x C_AVDD is delivered
xn3 gate n2 AVSS AVSS sg13_hv_nmos w=20u l=0.5u ng=4 m=5 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xw3 gate AVSS cparasitic c=300f

* gate bleeder
xr3 gate AVSS AVSS rhigh w=1u l=18u b=3 m=1   $ 107 kohm

* clamp
xm1 AVDD gate AVSS AVSS sg13_hv_nmos w=20u l=0.5u ng=4 m=200 ad=3.8p as=5.3p pd=21.5u ps=32.1u   $ 4000 um, 1.4 A at 3 V in ss, 85 C

.ends esd_clamp

.subckt esd_clamp AVDD AVSS

* detector
* The resistors are drawn straight, so each is written with b=0 and the
* effective length of the bent resistor it replaced (44 um b=3 here).
xr1 AVDD det AVSS rhigh w=1u l=179.65u b=0 m=1   $ 266 kohm, RC 1.33 us at typical and 0.78 us at bcs and 85 C
xc1 det AVSS cap_cmim w=57.7u l=57.7u         $ 5.0 pF

* first inverter
xp1 n1 det AVDD AVDD sg13_hv_pmos w=60u l=0.5u ng=4 m=1 ad=11.4p as=15.9p pd=61.5u ps=92.1u   $ trip point 0.75 AVDD at typical and 0.79 at ff and 85 C
xn1 n1 det AVSS AVSS sg13_hv_nmos w=2u l=6u ng=1 m=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ still pulls n1 down on a slow ramp below 0.5 V

* second inverter
xp2 n2 n1 AVDD AVDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1 ad=3.8p as=5.3p pd=21.5u ps=32.1u   $ keeps n2 at AVDD on a 100 us ramp
xn2 n2 n1 AVSS AVSS sg13_hv_nmos w=20u l=0.5u ng=4 m=1 ad=3.8p as=5.3p pd=21.5u ps=32.1u   $ discharges the driver gate within a nanosecond
xc2 n2 AVSS cap_cmim w=25.8u l=25.8u   $ 1 pF against the driver's gate coupling to a rising AVDD

* gate driver
xp3 gate n2 AVDD AVDD sg13_hv_pmos w=20u l=0.4u ng=4 m=40 ad=3.8p as=5.3p pd=21.5u ps=32.1u   $ 800 um, clamp on before 4 V x C_AVDD is delivered
xn3 gate n2 AVSS AVSS sg13_hv_nmos w=20u l=0.5u ng=4 m=5 ad=3.8p as=5.3p pd=21.5u ps=32.1u   $ 100 um, holds the gate against AVDD noise

* The driver needs about 0.5 ns to charge the gate, and a 2 ns tester edge
* lifts AVDD past 4 V in that time. A capacitor from AVDD couples the gate up
* with the edge itself. In operation xn3 is on and holds the gate against
* supply steps.
xc3 AVDD gate cap_cmim w=44.7u l=44.7u   $ 3 pF, a quarter of the clamp gate

* bleeders
* Below about 0.5 V the inverters have no gain, n1 stays up and the gate
* follows AVDD. The bleeders hold n1 and the gate low through that range on a
* slow power-up, and take about 50 uA of the chain's current in a discharge.
xr4 n1 AVSS AVSS rhigh w=1u l=366.09u b=0 m=1   $ 540 kohm (60 um b=5), moves the trip point by less than 0.01 AVDD
xr3 gate AVSS AVSS rhigh w=1u l=75.65u b=0 m=1   $ 112 kohm (18 um b=3)

* clamp
xm1 AVDD gate AVSS AVSS sg13_hv_nmos w=20u l=0.5u ng=4 m=400 ad=3.8p as=5.3p pd=21.5u ps=32.1u   $ 8000 um, keeps CORE within 5 V of both rails in a 4 kV pin stress

.ends esd_clamp

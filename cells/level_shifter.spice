.subckt level_shifter IN SW SWB NOFF DVDD DVSS AVDD AVSS

* input inverter, core devices on DVDD
* The NMOS body is the p-substrate, which AVSS taps, so DVSS reaches only its source.
xpi INB IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xni INB IN DVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* cross-coupled stage, IN high pulls A low
* pull-downs see only DVDD on the gate: 4x the pull-up at ss, -40 C, AVDD 3.6 V, DVDD 1.08 V
xn1 A IN AVSS AVSS sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xn2 B INB AVSS AVSS sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* long and narrow, so the pull-downs win
xp1 A B AVDD AVDD sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp2 B A AVDD AVDD sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* DVDD-absent hold
* The shared detector raises NOFF while DVDD is missing. Both pull-downs are
* then off, and the hold sets the latch to steer-to-AVSS whatever state it came
* up in.
xhold B NOFF AVSS AVSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* switch drivers, strong pull-down and weak pull-up, so both switch gates
* are low during a transition and the cascode never loses its drain path
xpsw SW B AVDD AVDD sg13_hv_pmos w=1u l=0.8u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnsw SW B AVSS AVSS sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpswb SWB A AVDD AVDD sg13_hv_pmos w=1u l=0.8u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnswb SWB A AVSS AVSS sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u

.ends level_shifter

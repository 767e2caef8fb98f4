.subckt bias_mirror IREF VBP VBC PD PDB AVDD AVSS

* reference, eight array units under one cascode
xr0 SREF GATE AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr1 SREF GATE AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr2 SREF GATE AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr3 SREF GATE AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr4 SREF GATE AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr5 SREF GATE AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr6 SREF GATE AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr7 SREF GATE AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
* same density as the array cascodes, so SREF sits where the array sources sit
xrc GATE VBC SREF AVDD sg13_hv_pmos w=4.5u l=0.5u m=8 ad=1.53p as=1.53p pd=9.68u ps=9.68u

* reference input
* The switch opens the pin from the gate node in power-down, so that the
* pull-ups and the shunt never meet through the filter rppd. It carries only
* the pin's current and stays out of the filter's time constant. Its well sits
* on the gate node, because with the body at AVDD it dropped 1.2 V at ss, -40 C.
xsw IREF PD GATE GATE sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ 74 mV at 31.37 uA, ss, 3.0 V, -40 C
xshunt IREF PD AVSS AVSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ holds the pin within 30 mV of AVSS against the bench's sink

* power-down pull-ups, each off in operation with its gate at AVDD
* VBC is left to its diode and rests near AVDD - 0.5 V, which keeps every
* cascode off with the units. Pulled to AVDD, it released the cascodes only
* after VBP had settled, and the wake-up overshot full scale by 25 %.
xpug GATE PDB AVDD AVDD sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpup VBP PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ VBP carries about 25 pF

* gate line filter against switching kickback. The rppd is 10 squares, about
* 2.6 kohm. In series with the reference's 1/gm of about 7 kohm it loads VBP
* with the 2 pF and the array's gates, for a time constant of 0.28 us at tt
* (bias_filter bench). The body at AVDD keeps its bias small.
xrf GATE VBP AVDD rppd w=1u l=10u
xcf VBP AVDD cap_cmim w=36u l=36u

* cascode bias, two-unit copy into an nmos return
xb0 NB VBP AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xb1 NB VBP AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
* gm/ID 10 at tt, long for matching between the two
xn0 NB NB AVSS AVSS sg13_hv_nmos w=11.7u l=2u ad=3.98p as=3.98p pd=24.08u ps=24.08u
xn1 VBC NB AVSS AVSS sg13_hv_nmos w=11.7u l=2u ad=3.98p as=3.98p pd=24.08u ps=24.08u
* VSG = cascode VSG + source VDSsat + 0.1 V at 7.84 uA. At 5.6 um, as first
* sized from the tt tables, the unit kept only 60 mV above the model's own
* VDSsat at ss, 3.0 V, -40 C, so the diode is 3.6 um wide.
xd VBC VBC AVDD AVDD sg13_hv_pmos w=3.6u l=4u ad=1.224p as=1.224p pd=7.88u ps=7.88u   $ 0.16 V above VDSsat at ss, -40 C

* dummy units at both ends of the two unit rows, off
xdummy0 AVDD AVDD AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xdummy1 AVDD AVDD AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xdummy2 AVDD AVDD AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xdummy3 AVDD AVDD AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
.ends bias_mirror

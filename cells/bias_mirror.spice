.subckt bias_mirror IREF VBP VBC AVDD AVSS

* reference, eight array units under one cascode
xr0 SREF IREF AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr1 SREF IREF AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr2 SREF IREF AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr3 SREF IREF AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr4 SREF IREF AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr5 SREF IREF AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr6 SREF IREF AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr7 SREF IREF AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
* same density as the array cascodes, so SREF sits where the array sources sit
xrc IREF VBC SREF AVDD sg13_hv_pmos w=4.5u l=0.5u m=8 ad=1.53p as=1.53p pd=9.68u ps=9.68u

* gate line filter against switching kickback. The rppd is 10 squares, about
* 2.6 kohm. In series with the reference's 1/gm of about 7 kohm it loads VBP
* with the 2 pF and the array's gates, for a time constant of 0.28 us at tt
* (bias_filter bench). The body at AVDD keeps its bias small.
xrf IREF VBP AVDD rppd w=1u l=10u
xcf VBP AVDD cap_cmim w=36u l=36u

* cascode bias, two-unit copy into an nmos return
xb0 NB VBP AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xb1 NB VBP AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
* gm/ID 10 at tt, long for matching between the two
xn0 NB NB AVSS AVSS sg13_hv_nmos w=11.7u l=2u ad=3.98p as=3.98p pd=24.08u ps=24.08u
xn1 VBC NB AVSS AVSS sg13_hv_nmos w=11.7u l=2u ad=3.98p as=3.98p pd=24.08u ps=24.08u
* VSG = cascode VSG + source VDSsat + 0.1 V at 7.84 uA
xd VBC VBC AVDD AVDD sg13_hv_pmos w=5.6u l=4u ad=1.9p as=1.9p pd=11.88u ps=11.88u

* wire loads
xw0 VBC AVSS cparasitic c=200f
xw1 SREF AVSS cparasitic c=20f
.ends bias_mirror

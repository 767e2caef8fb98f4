output resistance at core of one 32-unit group through its cascode and on switch

.include cells/cascode_switches.spice

vavdd avdd 0 {vdd}

* vbp from eight array units as a diode under one cascode, as in the bias mirror
iref gate 0 31.37u
xr0 sref gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr1 sref gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr2 sref gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr3 sref gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr4 sref gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr5 sref gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr6 sref gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xr7 sref gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xrc gate vbc sref avdd sg13_hv_pmos w=4.5u l=0.5u m=8 ad=1.53p as=1.53p pd=9.68u ps=9.68u

* vbc from the bias mirror's diode at its branch current
ivbc vbc 0 7.84u
xd vbc vbc avdd avdd sg13_hv_pmos w=3.6u l=4u ad=1.224p as=1.224p pd=7.88u ps=7.88u

* group 0, 32 array units, one instance each
xu0 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu1 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu2 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu3 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu4 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu5 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu6 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu7 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu8 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu9 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu10 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu11 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu12 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu13 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu14 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu15 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu16 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu17 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu18 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu19 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu20 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu21 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu22 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu23 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu24 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu25 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu26 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu27 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu28 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu29 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu30 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu31 s0 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u

* every other group fed by one array unit and steered to avss
xu1_0 s1 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu2_0 s2 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu3_0 s3 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu4_0 s4 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu5_0 s5 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu6_0 s6 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu7_0 s7 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu8_0 s8 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu9_0 s9 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu10_0 s10 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xu11_0 s11 gate avdd avdd sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u

von swon 0 0
voff swoff 0 {vdd}
xdut s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 swon swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swon swon swon swon swon swon swon swon swon swon swon vbc core avdd 0 cascode_switches

* core held at 1.15 V, with 1 V ac at 1 Hz for the resistance
vcore core 0 dc 1.15 ac 1

.control
set num_threads=1
op
let current = 1e6 * i(vcore)
let headroom = v(avdd) - v(s0)
echo "current_ua = $&current"
echo "source_vsd_v = $&headroom"
ac lin 1 1 1
let rout = 1e-6 / mag(i(vcore))
echo "rout_mohm = $&rout"
.endc

.end

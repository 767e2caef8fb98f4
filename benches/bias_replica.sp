bias mirror replica, one array unit on VBP under a cascode on VBC at 1.15 V

vavdd AVDD 0 {vdd}
iref IREF 0 31.37u
vpd PD 0 0
vpdb PDB 0 {vdd}
xbias IREF VBP VBC PD PDB AVDD 0 bias_mirror

* replica of an array unit and its cascode, drain where CORE sits at full scale
xrep SR VBP AVDD AVDD sg13_hv_pmos w=5.8u l=4.7u ad=1.972p as=1.972p pd=12.28u ps=12.28u
xcas DR VBC SR AVDD sg13_hv_pmos w=4.5u l=0.5u ad=1.53p as=1.53p pd=9.68u ps=9.68u
vdrain DR 0 1.15

.nodeset v(IREF)={vdd - 1.15} v(xbias.GATE)={vdd - 1.15} v(VBP)={vdd - 1.15} v(VBC)={vdd - 1.3} v(xbias.SREF)={vdd - 0.4} v(xbias.NB)=0.75 v(SR)={vdd - 0.4}

.control
set num_threads=1
op

* V_DSsat is the PSP model's own operating-point output vdss of the replica
let current_ua = abs(i(vdrain))*1e6
let vsd_v = v(AVDD) - v(SR)
let vdsat_v = abs(@n.xrep.nsg13_hv_pmos[vdss])
let margin_v = vsd_v - vdsat_v
echo "current_ua = $&current_ua"
echo "margin_v = $&margin_v"
echo "vsd_v = $&vsd_v"
echo "vdsat_v = $&vdsat_v"
.endc
.end

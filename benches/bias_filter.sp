bias line filter, VBP against a small-signal reference current

vavdd AVDD 0 {vdd}
iref IREF 0 dc 31.37u ac 1u
xbias IREF VBP VBC 0 AVDD AVDD 0 bias_mirror
xarray S S S S S S S S S S S S VBP AVDD unit_array

* array drains where the cascodes hold them
vdrain S 0 {vdd - 0.9}

* The operating point starts near the mirror's own. From zero it did not
* converge at ss and -40 C (VBP read 7e12 V), which voided the AC run.
.nodeset v(IREF)={vdd - 1.15} v(xbias.GATE)={vdd - 1.15} v(VBP)={vdd - 1.15} v(VBC)={vdd - 1.3} v(xbias.SREF)={vdd - 0.4} v(xbias.NB)=0.75

.control
set num_threads=1
save vbp
ac dec 100 10k 1g
let gain = mag(v(vbp))
let low = gain[0]
let corner = low / sqrt(2)
meas ac f3db when gain=corner fall=1
let tau_ns = 1e9 / (2 * pi * f3db)
echo "tau_ns = $&tau_ns"
.endc
.end

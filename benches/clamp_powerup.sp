esd clamp power-up current

* supply ramp from zero
vsupply supply 0 pwl(0 0 1u 0 101u {vdd})
rsupply supply avdd 1
xclamp avdd 0 esd_clamp

.control
set num_threads=1
save i(vsupply)
tran 20n 150u
meas tran ramp_max max i(vsupply) from=0 to=150u
meas tran ramp_min min i(vsupply) from=0 to=150u
let peak_ua = max(abs(ramp_max), abs(ramp_min)) * 1e6
echo "peak_ua = $&peak_ua"
.endc

.end

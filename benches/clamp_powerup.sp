esd clamp power-up current

* supply ramp from zero
vsupply supply 0 pwl(0 0 1u 0 101u {vdd})
rsupply supply avdd 1
xclamp avdd 0 esd_clamp

.control
set num_threads=1
save i(vsupply)
tran 20n 150u
let supply_current = abs(i(vsupply))
meas tran ramp_peak max supply_current from=0 to=150u
let peak_ua = ramp_peak * 1e6

* print nothing unless the transient reached its end
if time[length(time) - 1] ge 149.9u
  echo "peak_ua = $&peak_ua"
end
.endc

.end

esd clamp idle current

* supply, brought up slowly so the clamp stays off
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply avdd 1
xclamp avdd 0 esd_clamp

.control
set num_threads=1
save i(vsupply)
tran 50n 200u
meas tran idle_avg avg i(vsupply) from=150u to=200u
let current_ua = abs(idle_avg) * 1e6

* print nothing unless the transient reached its end
if time[length(time) - 1] ge 199.9u
  echo "current_ua = $&current_ua"
end
.endc

.end

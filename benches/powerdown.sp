jundac power-down, EN falling and rising at full scale, or DVDD switched off
.include cells/jundac.spice
.include benches/frontend.spice

* supplies and reference
* d_cosim holds its outputs at 0 through the operating point, so every run
* starts in power-down and wakes up in its first 3 us. With dvdd_off = 1,
* DVDD falls to 0 at 5 us with the code loaded and EN high, and only the
* DVDD-absent detector can power the DAC down.
.param enfall={dvdd_off > 0.5 ? 1 : 5u} enrise={dvdd_off > 0.5 ? 1 : 22u}
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 pwl(0 {dvdd} 5u {dvdd} 6u {(1 - dvdd_off)*dvdd})
iref IREF 0 31.37u

* code 255 through 200 ohm and 500 fF
vd0 DS0 0 {dvdd}
rd0 DS0 D0 200
cd0 D0 0 500f
vd1 DS1 0 {dvdd}
rd1 DS1 D1 200
cd1 D1 0 500f
vd2 DS2 0 {dvdd}
rd2 DS2 D2 200
cd2 D2 0 500f
vd3 DS3 0 {dvdd}
rd3 DS3 D3 200
cd3 D3 0 500f
vd4 DS4 0 {dvdd}
rd4 DS4 D4 200
cd4 D4 0 500f
vd5 DS5 0 {dvdd}
rd5 DS5 D5 200
cd5 D5 0 500f
vd6 DS6 0 {dvdd}
rd6 DS6 D6 200
cd6 D6 0 500f
vd7 DS7 0 {dvdd}
rd7 DS7 D7 200
cd7 D7 0 500f

* reset released at 50 ns, two clock edges load the code, then the clock stops
vclk CLKS 0 pwl(0 0 100n 0 100.2n {dvdd} 110n {dvdd} 110.2n 0 200n 0 200.2n {dvdd} 210n {dvdd} 210.2n 0)
rclk CLKS CLK 200
cclk CLK 0 500f
vrst RSTS 0 pwl(0 0 50n 0 50.2n {dvdd})
rrst RSTS RST_N 200
crst RST_N 0 500f

* EN falls at 5 us and rises at 22 us
vens ENS 0 pwl(0 {dvdd} {enfall} {dvdd} {enfall+0.2n} 0 {enrise} 0 {enrise+0.2n} {dvdd})
ren ENS EN 200
cen EN 0 500f

xlogic D0 D1 D2 D3 D4 D5 D6 D7 CLK RST_N EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 ENLINE DVDD 0
+ frontend
xdut AVDD 0 DVDD 0 IREF PAD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 ENLINE jundac

* load, 1 kohm in parallel with 10 pF
vload PAD LOAD 0
rload LOAD 0 1k
cload PAD 0 10p

.control
set num_threads=1
* devices by their merged names in the extractions (tools/merge_fingers.py)
save i(vload) i(vavdd) i(vdvdd) v(iref) v(en) v(dvdd)
save @r.xdut.xbusvpd.r1[i] @n.xdut.xdetect.xsg13_hv_pmos_avss_avdd_noff.nsg13_hv_pmos[ids]
save @n.xdut.xclamp.xsg13_hv_nmos_gate_avdd_avss.nsg13_hv_nmos[ids]
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 en
  foreach device xsg13_hv_pmos_b_avdd_a xsg13_hv_pmos_a_avdd_b xsg13_hv_pmos_b_avdd_sw xsg13_hv_pmos_a_avdd_swb
    save @n.xdut.xshift{$k}.{$device}.nsg13_hv_pmos[ids]
  end
end
foreach device xsg13_hv_pmos_gate_avdd_sref xsg13_hv_pmos_vbp_avdd_nb xsg13_hv_pmos_vbc_avdd_vbc
  save @n.xdut.xbias.{$device}.nsg13_hv_pmos[ids]
end
tran 2n 26u 0 20n
let ipad = i(vload)
let ven = v(en)
write powerdown.raw ipad ven

* full scale before EN falls
let lsb = 1e-3/255
meas tran fullscale avg i(vload) from=4.5u to=5u

* standby, 18 to 22 us: both supplies and the terms that can be told apart
meas tran iavdd avg i(vavdd) from=18u to=22u
meas tran idvdd avg i(vdvdd) from=18u to=22u
meas tran ipad avg i(vload) from=18u to=22u
meas tran viref avg v(iref) from=18u to=22u
meas tran ipadnet avg @r.xdut.xbusvpd.r1[i] from=18u to=22u
meas tran idetector avg @n.xdut.xdetect.xsg13_hv_pmos_avss_avdd_noff.nsg13_hv_pmos[ids] from=18u to=22u
meas tran iclamp avg @n.xdut.xclamp.xsg13_hv_nmos_gate_avdd_avss.nsg13_hv_nmos[ids] from=18u to=22u
let shifters = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 en
  foreach device xsg13_hv_pmos_b_avdd_a xsg13_hv_pmos_a_avdd_b xsg13_hv_pmos_b_avdd_sw xsg13_hv_pmos_a_avdd_swb
    meas tran ithis avg @n.xdut.xshift{$k}.{$device}.nsg13_hv_pmos[ids] from=18u to=22u
    let shifters = shifters + abs(ithis)
  end
end
let bias = 0
foreach device xsg13_hv_pmos_gate_avdd_sref xsg13_hv_pmos_vbp_avdd_nb xsg13_hv_pmos_vbc_avdd_vbc
  meas tran ithis avg @n.xdut.xbias.{$device}.nsg13_hv_pmos[ids] from=18u to=22u
  let bias = bias + abs(ithis)
end

let avdd_ua = abs(iavdd)*1e6
let dvdd_ua = abs(idvdd)*1e6
let standby_ua = avdd_ua + dvdd_ua
let pad_ua = abs(ipad)*1e6
let fullscale_ma = fullscale*1e3
let pad_network_ua = abs(ipadnet)*1e6
let detector_ua = abs(idetector)*1e6
let clamp_ua = abs(iclamp)*1e6
let shifters_ua = shifters*1e6
let bias_ua = bias*1e6
let rest_ua = avdd_ua - pad_network_ua - detector_ua - clamp_ua - shifters_ua - bias_ua
echo "standby_ua = $&standby_ua"
echo "avdd_ua = $&avdd_ua"
echo "dvdd_ua = $&dvdd_ua"
echo "pad_ua = $&pad_ua"
echo "iref_v = $&viref"
echo "term_pad_network_ua = $&pad_network_ua"
echo "term_detector_ua = $&detector_ua"
echo "term_clamp_channel_ua = $&clamp_ua"
echo "term_shifters_ua = $&shifters_ua"
echo "term_bias_ua = $&bias_ua"
echo "term_rest_ua = $&rest_ua"
echo "fullscale_ma = $&fullscale_ma"

* entry and wake-up, in runs where EN moves
meas tran dvdd_end find v(dvdd) at=26u
if dvdd_end gt 0.5
  let pad_lsb = i(vload)/lsb
  meas tran entry_at when pad_lsb=0.5 cross=last from=5u to=22u
  meas tran entry_peak max i(vload) from=5u to=7u
  let entry_us = entry_at*1e6 - 5
  let entry_peak_ratio = entry_peak/fullscale
  echo "entry_us = $&entry_us"
  echo "entry_peak_ratio = $&entry_peak_ratio"

  meas tran awake avg i(vload) from=25u to=26u
  let error_lsb = (i(vload) - awake)/lsb
  meas tran wake_low when error_lsb=-0.5 cross=last from=22u
  meas tran wake_peak max error_lsb from=22u to=26u
  let wake_at = wake_low
  if wake_peak gt 0.5
    meas tran wake_high when error_lsb=0.5 cross=last from=22u
    if wake_high gt wake_at
      let wake_at = wake_high
    end
  end
  let wakeup_us = wake_at*1e6 - 22
  let awake_ma = awake*1e3
  meas tran wake_max max i(vload) from=22u to=26u
  let wakeup_peak_ratio = wake_max/awake
  echo "wakeup_peak_ratio = $&wakeup_peak_ratio"
  echo "wakeup_us = $&wakeup_us"
  echo "awake_ma = $&awake_ma"
end
.endc
.end

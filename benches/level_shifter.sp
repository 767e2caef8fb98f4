jundac level shifter driving the largest switch pair
* The shifter drives the gates of a 32-unit group (64 um of switch each, plus
* wiring), and its input comes from a kit buffer on DVDD.

vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}

* input edge through a kit buffer
vin INS 0 pulse(0 {dvdd} 20n 0.2n 0.2n 50n 100n)
rin INS INB 200
cin INB 0 20f
xbuffer IN INB DVDD 0 sg13g2_buf_2

xdut IN SW SWB 0 DVDD 0 AVDD 0 level_shifter

* the switch pair of a 32-unit group, source held where the cascode drain sits
vcas CAS 0 1.4
xon CORE SW CAS AVDD sg13_hv_pmos w=2u l=0.4u m=32
xoff 0 SWB CAS AVDD sg13_hv_pmos w=2u l=0.4u m=32
vcore CORE 0 0.6
xwsw SW 0 cparasitic c=30f
xwswb SWB 0 cparasitic c=30f

* A second shifter is held at the start of a flip: IN high, B still low and A
* at AVDD/2. Its pull-down must then sink more than its pull-up sources.
xheld DVDD SWH SWBH 0 DVDD 0 AVDD 0 level_shifter
vhelda xheld.a 0 {vdd/2}
vheldb xheld.b 0 0

.control
set num_threads=1
save v(in) v(sw) v(swb) v(avdd) v(dvdd)
tran 0.02n 120n 0 0.1n
let half = mean(v(avdd))/2
let inhalf = mean(v(dvdd))/2
meas tran sw_fall_at when v(sw)=half fall=1
meas tran sw_rise_at when v(sw)=half rise=1
meas tran in_rise_at when v(in)=inhalf rise=1
meas tran in_fall_at when v(in)=inhalf fall=1
let on_delay = (sw_fall_at - in_rise_at)*1e9
let off_delay = (sw_rise_at - in_fall_at)*1e9
echo "on_delay_ns = $&on_delay"
echo "off_delay_ns = $&off_delay"
linearize v(sw) v(swb) v(avdd)
let level = mean(v(avdd))/2
let both_high = (v(sw) gt level) * (v(swb) gt level)
let overlap = mean(both_high)*120
echo "gates_high_ns = $&overlap"

op
let sink = @n.xheld.xsg13_hv_nmos_in_avss_a.nsg13_hv_nmos[ids]
let source = @n.xheld.xsg13_hv_pmos_b_avdd_a.nsg13_hv_pmos[ids]
let pulldown_ratio = sink/source
echo "pulldown_ratio = $&pulldown_ratio"
.endc
.end

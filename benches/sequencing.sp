jundac power-up sequencing, AVDD before DVDD, enabled or powered down
.include cells/jundac.spice
.include benches/frontend.spice

* AVDD ramps over 100 us with DVDD at 0, then DVDD ramps over 10 us with RST_N low
vavdd AVDD 0 pwl(0 0 10u 0 110u {vdd})
vdvdd DVDD 0 pwl(0 0 120u 0 130u {dvdd})
* the reference has a compliance of about -0.7 V, as a real bench sink has,
* because the mirror cannot pass 31 uA while AVDD is below a threshold
iref IREF 0 pwl(0 0 10u 0 110u 31.37u)
dcompliance 0 IREF benchdiode
.model benchdiode d

.param rstrelease=1

* code word, one PWL a bit through 200 ohm and 500 fF
* written by: python3 benches/stimulus.py 0:0
vd0 DS0 0 pwl(0 {0*dvdd})
rd0 DS0 D0 200
cd0 D0 0 500f
vd1 DS1 0 pwl(0 {0*dvdd})
rd1 DS1 D1 200
cd1 D1 0 500f
vd2 DS2 0 pwl(0 {0*dvdd})
rd2 DS2 D2 200
cd2 D2 0 500f
vd3 DS3 0 pwl(0 {0*dvdd})
rd3 DS3 D3 200
cd3 D3 0 500f
vd4 DS4 0 pwl(0 {0*dvdd})
rd4 DS4 D4 200
cd4 D4 0 500f
vd5 DS5 0 pwl(0 {0*dvdd})
rd5 DS5 D5 200
cd5 D5 0 500f
vd6 DS6 0 pwl(0 {0*dvdd})
rd6 DS6 D6 200
cd6 D6 0 500f
vd7 DS7 0 pwl(0 {0*dvdd})
rd7 DS7 D7 200
cd7 D7 0 500f

* clock held low and reset held asserted, same source impedance
vclk CLKS 0 0
rclk CLKS CLK 200
cclk CLK 0 500f
vrst RSTS 0 pwl(0 0 {rstrelease} 0 {rstrelease+0.2n} {dvdd})
rrst RSTS RST_N 200
crst RST_N 0 500f

* EN follows DVDD, or stays low throughout for the power-down run
vens ENS 0 pwl(0 0 120u 0 130u {enable*dvdd})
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
save i(vload)
tran 100n 140u
meas tran ipeak max i(vload)
meas tran itrough min i(vload)
let peak = max(abs(ipeak), abs(itrough))*1e6
echo "pad_peak_ua = $&peak"
.endc
.end

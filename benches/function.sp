jundac function through the logic, clocked code sequence
.include cells/jundac.spice
.include benches/frontend.spice

* supplies and reference
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
iref IREF 0 31.37u

.param clkperiod=200n clkhigh=100.0n clkdelay=0n rstrelease=50n

* code word, one PWL a bit through 200 ohm and 500 fF
* written by: python3 benches/stimulus.py 0:0 100:0 300:1 500:2 700:3 900:4 1100:7 1300:8 1500:15 1700:16 1900:31 2100:32 2300:63 2500:64 2700:95 2900:96 3100:127 3300:128 3500:159 3700:160 3900:191 4100:192 4300:223 4500:224 4700:254 4900:255
vd0 DS0 0 pwl(0 {0*dvdd} 300n {0*dvdd} 300.2n {1*dvdd} 500n {1*dvdd} 500.2n {0*dvdd} 700n {0*dvdd}
+ 700.2n {1*dvdd} 900n {1*dvdd} 900.2n {0*dvdd} 1100n {0*dvdd} 1100.2n {1*dvdd} 1300n {1*dvdd}
+ 1300.2n {0*dvdd} 1500n {0*dvdd} 1500.2n {1*dvdd} 1700n {1*dvdd} 1700.2n {0*dvdd} 1900n {0*dvdd}
+ 1900.2n {1*dvdd} 2100n {1*dvdd} 2100.2n {0*dvdd} 2300n {0*dvdd} 2300.2n {1*dvdd} 2500n {1*dvdd}
+ 2500.2n {0*dvdd} 2700n {0*dvdd} 2700.2n {1*dvdd} 2900n {1*dvdd} 2900.2n {0*dvdd} 3100n {0*dvdd}
+ 3100.2n {1*dvdd} 3300n {1*dvdd} 3300.2n {0*dvdd} 3500n {0*dvdd} 3500.2n {1*dvdd} 3700n {1*dvdd}
+ 3700.2n {0*dvdd} 3900n {0*dvdd} 3900.2n {1*dvdd} 4100n {1*dvdd} 4100.2n {0*dvdd} 4300n {0*dvdd}
+ 4300.2n {1*dvdd} 4500n {1*dvdd} 4500.2n {0*dvdd} 4900n {0*dvdd} 4900.2n {1*dvdd})
rd0 DS0 D0 200
cd0 D0 0 500f
vd1 DS1 0 pwl(0 {0*dvdd} 500n {0*dvdd} 500.2n {1*dvdd} 900n {1*dvdd} 900.2n {0*dvdd} 1100n {0*dvdd}
+ 1100.2n {1*dvdd} 1300n {1*dvdd} 1300.2n {0*dvdd} 1500n {0*dvdd} 1500.2n {1*dvdd} 1700n {1*dvdd}
+ 1700.2n {0*dvdd} 1900n {0*dvdd} 1900.2n {1*dvdd} 2100n {1*dvdd} 2100.2n {0*dvdd} 2300n {0*dvdd}
+ 2300.2n {1*dvdd} 2500n {1*dvdd} 2500.2n {0*dvdd} 2700n {0*dvdd} 2700.2n {1*dvdd} 2900n {1*dvdd}
+ 2900.2n {0*dvdd} 3100n {0*dvdd} 3100.2n {1*dvdd} 3300n {1*dvdd} 3300.2n {0*dvdd} 3500n {0*dvdd}
+ 3500.2n {1*dvdd} 3700n {1*dvdd} 3700.2n {0*dvdd} 3900n {0*dvdd} 3900.2n {1*dvdd} 4100n {1*dvdd}
+ 4100.2n {0*dvdd} 4300n {0*dvdd} 4300.2n {1*dvdd} 4500n {1*dvdd} 4500.2n {0*dvdd} 4700n {0*dvdd}
+ 4700.2n {1*dvdd})
rd1 DS1 D1 200
cd1 D1 0 500f
vd2 DS2 0 pwl(0 {0*dvdd} 900n {0*dvdd} 900.2n {1*dvdd} 1300n {1*dvdd} 1300.2n {0*dvdd} 1500n {0*dvdd}
+ 1500.2n {1*dvdd} 1700n {1*dvdd} 1700.2n {0*dvdd} 1900n {0*dvdd} 1900.2n {1*dvdd} 2100n {1*dvdd}
+ 2100.2n {0*dvdd} 2300n {0*dvdd} 2300.2n {1*dvdd} 2500n {1*dvdd} 2500.2n {0*dvdd} 2700n {0*dvdd}
+ 2700.2n {1*dvdd} 2900n {1*dvdd} 2900.2n {0*dvdd} 3100n {0*dvdd} 3100.2n {1*dvdd} 3300n {1*dvdd}
+ 3300.2n {0*dvdd} 3500n {0*dvdd} 3500.2n {1*dvdd} 3700n {1*dvdd} 3700.2n {0*dvdd} 3900n {0*dvdd}
+ 3900.2n {1*dvdd} 4100n {1*dvdd} 4100.2n {0*dvdd} 4300n {0*dvdd} 4300.2n {1*dvdd} 4500n {1*dvdd}
+ 4500.2n {0*dvdd} 4700n {0*dvdd} 4700.2n {1*dvdd})
rd2 DS2 D2 200
cd2 D2 0 500f
vd3 DS3 0 pwl(0 {0*dvdd} 1300n {0*dvdd} 1300.2n {1*dvdd} 1700n {1*dvdd} 1700.2n {0*dvdd} 1900n {0*dvdd}
+ 1900.2n {1*dvdd} 2100n {1*dvdd} 2100.2n {0*dvdd} 2300n {0*dvdd} 2300.2n {1*dvdd} 2500n {1*dvdd}
+ 2500.2n {0*dvdd} 2700n {0*dvdd} 2700.2n {1*dvdd} 2900n {1*dvdd} 2900.2n {0*dvdd} 3100n {0*dvdd}
+ 3100.2n {1*dvdd} 3300n {1*dvdd} 3300.2n {0*dvdd} 3500n {0*dvdd} 3500.2n {1*dvdd} 3700n {1*dvdd}
+ 3700.2n {0*dvdd} 3900n {0*dvdd} 3900.2n {1*dvdd} 4100n {1*dvdd} 4100.2n {0*dvdd} 4300n {0*dvdd}
+ 4300.2n {1*dvdd} 4500n {1*dvdd} 4500.2n {0*dvdd} 4700n {0*dvdd} 4700.2n {1*dvdd})
rd3 DS3 D3 200
cd3 D3 0 500f
vd4 DS4 0 pwl(0 {0*dvdd} 1700n {0*dvdd} 1700.2n {1*dvdd} 2100n {1*dvdd} 2100.2n {0*dvdd} 2300n {0*dvdd}
+ 2300.2n {1*dvdd} 2500n {1*dvdd} 2500.2n {0*dvdd} 2700n {0*dvdd} 2700.2n {1*dvdd} 2900n {1*dvdd}
+ 2900.2n {0*dvdd} 3100n {0*dvdd} 3100.2n {1*dvdd} 3300n {1*dvdd} 3300.2n {0*dvdd} 3500n {0*dvdd}
+ 3500.2n {1*dvdd} 3700n {1*dvdd} 3700.2n {0*dvdd} 3900n {0*dvdd} 3900.2n {1*dvdd} 4100n {1*dvdd}
+ 4100.2n {0*dvdd} 4300n {0*dvdd} 4300.2n {1*dvdd} 4500n {1*dvdd} 4500.2n {0*dvdd} 4700n {0*dvdd}
+ 4700.2n {1*dvdd})
rd4 DS4 D4 200
cd4 D4 0 500f
vd5 DS5 0 pwl(0 {0*dvdd} 2100n {0*dvdd} 2100.2n {1*dvdd} 2500n {1*dvdd} 2500.2n {0*dvdd} 2900n {0*dvdd}
+ 2900.2n {1*dvdd} 3300n {1*dvdd} 3300.2n {0*dvdd} 3700n {0*dvdd} 3700.2n {1*dvdd} 4100n {1*dvdd}
+ 4100.2n {0*dvdd} 4500n {0*dvdd} 4500.2n {1*dvdd})
rd5 DS5 D5 200
cd5 D5 0 500f
vd6 DS6 0 pwl(0 {0*dvdd} 2500n {0*dvdd} 2500.2n {1*dvdd} 3300n {1*dvdd} 3300.2n {0*dvdd} 4100n {0*dvdd}
+ 4100.2n {1*dvdd})
rd6 DS6 D6 200
cd6 D6 0 500f
vd7 DS7 0 pwl(0 {0*dvdd} 3300n {0*dvdd} 3300.2n {1*dvdd})
rd7 DS7 D7 200
cd7 D7 0 500f

* clock and reset, same source impedance
vclk CLKS 0 pulse(0 {dvdd} {clkdelay} 0.2n 0.2n {clkhigh} {clkperiod})
rclk CLKS CLK 200
cclk CLK 0 500f
vrst RSTS 0 pwl(0 0 {rstrelease} 0 {rstrelease+0.2n} {dvdd})
rrst RSTS RST_N 200
crst RST_N 0 500f

* enabled throughout
* The macro's EN line is tied to DVDD here, because d_cosim holds its outputs
* at 0 through the operating point and the run would start in power-down.
vens ENS 0 {dvdd}
ren ENS EN 200
cen EN 0 500f

xlogic D0 D1 D2 D3 D4 D5 D6 D7 CLK RST_N EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 ENLINE DVDD 0
+ frontend
xdut AVDD 0 DVDD 0 IREF PAD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 DVDD jundac

* load, 1 kohm in parallel with 10 pF
vload PAD LOAD 0
rload LOAD 0 1k
cload PAD 0 10p

.control
set num_threads=1
save i(vload)
tran 1n 5200n
let ipad = i(vload)
write function.raw ipad
.endc
.end

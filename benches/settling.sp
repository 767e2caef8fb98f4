jundac full-scale settling through the logic
.include cells/jundac.spice
.include benches/frontend.spice

* supplies and reference
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
iref IREF 0 31.37u

.param clkperiod=100n clkhigh=50n clkdelay=0 rstrelease=50n

* code word, one PWL a bit through 200 ohm and 500 fF
* written by: python3 benches/stimulus.py 0:0 250:255 750:0
vd0 DS0 0 pwl(0 {0*dvdd} 250n {0*dvdd} 250.2n {1*dvdd} 750n {1*dvdd} 750.2n {0*dvdd})
rd0 DS0 D0 200
cd0 D0 0 500f
vd1 DS1 0 pwl(0 {0*dvdd} 250n {0*dvdd} 250.2n {1*dvdd} 750n {1*dvdd} 750.2n {0*dvdd})
rd1 DS1 D1 200
cd1 D1 0 500f
vd2 DS2 0 pwl(0 {0*dvdd} 250n {0*dvdd} 250.2n {1*dvdd} 750n {1*dvdd} 750.2n {0*dvdd})
rd2 DS2 D2 200
cd2 D2 0 500f
vd3 DS3 0 pwl(0 {0*dvdd} 250n {0*dvdd} 250.2n {1*dvdd} 750n {1*dvdd} 750.2n {0*dvdd})
rd3 DS3 D3 200
cd3 D3 0 500f
vd4 DS4 0 pwl(0 {0*dvdd} 250n {0*dvdd} 250.2n {1*dvdd} 750n {1*dvdd} 750.2n {0*dvdd})
rd4 DS4 D4 200
cd4 D4 0 500f
vd5 DS5 0 pwl(0 {0*dvdd} 250n {0*dvdd} 250.2n {1*dvdd} 750n {1*dvdd} 750.2n {0*dvdd})
rd5 DS5 D5 200
cd5 D5 0 500f
vd6 DS6 0 pwl(0 {0*dvdd} 250n {0*dvdd} 250.2n {1*dvdd} 750n {1*dvdd} 750.2n {0*dvdd})
rd6 DS6 D6 200
cd6 D6 0 500f
vd7 DS7 0 pwl(0 {0*dvdd} 250n {0*dvdd} 250.2n {1*dvdd} 750n {1*dvdd} 750.2n {0*dvdd})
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
save v(pad) v(clk)
tran 0.5n 1300n
let vpad = v(pad)
let vclk = v(clk)
write settling.raw vpad vclk
.endc
.end

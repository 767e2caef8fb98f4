jundac function through the logic, clocked code sequence
.include cells/jundac.spice
.include benches/frontend.spice

* supplies and reference
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
iref IREF 0 31.37u

.param clkperiod=200n clkhigh=100.0n clkdelay=0n rstrelease=50n

vcode CODE 0 pwl(
+ 0 0 99.5n 0 100n 0 299.5n 0 300n 1 499.5n 1
+ 500n 2 699.5n 2 700n 3 899.5n 3 900n 4 1099.5n 4
+ 1100n 7 1299.5n 7 1300n 8 1499.5n 8 1500n 15 1699.5n 15
+ 1700n 16 1899.5n 16 1900n 31 2099.5n 31 2100n 32 2299.5n 32
+ 2300n 63 2499.5n 63 2500n 64 2699.5n 64 2700n 95 2899.5n 95
+ 2900n 96 3099.5n 96 3100n 127 3299.5n 127 3300n 128 3499.5n 128
+ 3500n 159 3699.5n 159 3700n 160 3899.5n 160 3900n 191 4099.5n 191
+ 4100n 192 4299.5n 192 4300n 223 4499.5n 223 4500n 224 4699.5n 224
+ 4700n 254 4899.5n 254 4900n 255)
* code word, split into bits with real edges: 200 ohm and 500 fF a pin
.func bit(x,n) {floor((x+0.5)/pow(2,n)) - 2*floor((x+0.5)/pow(2,n+1))}
bd0 DS0 0 v = bit(v(CODE),0)*dvdd
rd0 DS0 D0 200
cd0 D0 0 500f
bd1 DS1 0 v = bit(v(CODE),1)*dvdd
rd1 DS1 D1 200
cd1 D1 0 500f
bd2 DS2 0 v = bit(v(CODE),2)*dvdd
rd2 DS2 D2 200
cd2 D2 0 500f
bd3 DS3 0 v = bit(v(CODE),3)*dvdd
rd3 DS3 D3 200
cd3 D3 0 500f
bd4 DS4 0 v = bit(v(CODE),4)*dvdd
rd4 DS4 D4 200
cd4 D4 0 500f
bd5 DS5 0 v = bit(v(CODE),5)*dvdd
rd5 DS5 D5 200
cd5 D5 0 500f
bd6 DS6 0 v = bit(v(CODE),6)*dvdd
rd6 DS6 D6 200
cd6 D6 0 500f
bd7 DS7 0 v = bit(v(CODE),7)*dvdd
rd7 DS7 D7 200
cd7 D7 0 500f

* clock and reset, same source impedance
vclk CLKS 0 pulse(0 {dvdd} {clkdelay} 0.2n 0.2n {clkhigh} {clkperiod})
rclk CLKS CLK 200
cclk CLK 0 500f
vrst RSTS 0 pwl(0 0 {rstrelease} 0 {rstrelease+0.2n} {dvdd})
rrst RSTS RST_N 200
crst RST_N 0 500f

xlogic D0 D1 D2 D3 D4 D5 D6 D7 CLK RST_N SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 DVDD 0 frontend
xdut AVDD 0 DVDD 0 IREF PAD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 jundac

* load, 1 kohm in parallel with 10 pF
vload PAD LOAD 0
rload LOAD 0 1k
cload PAD 0 10p

.control
set num_threads=1
save i(vload)
tran 0.2n 5200n 0 1n
let ipad = i(vload)
write function.raw ipad
.endc
.end

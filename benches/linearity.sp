jundac static linearity, one operating point a code
.include cells/jundac.spice

* supplies and reference
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
iref IREF 0 31.37u

* The sweep walks the codes so that each step flips exactly one switch line:
* the five binary lines follow a reflected Gray code inside each group of 32,
* and the thermometer advances by one line between groups.  A step that flips
* several latches at once costs the solver a gmin-stepping pass.
vstep STEP 0 0
.func msb(s) {floor((s+0.5)/32)}
.func low(s) {s - 32*msb(s)}
.func walk(s) {low(s) + (msb(s) - 2*floor(msb(s)/2))*(31 - 2*low(s))}
.func bit(x,n) {floor((x+0.5)/pow(2,n)) - 2*floor((x+0.5)/pow(2,n+1))}
.func gray(s,n) {abs(bit(walk(s),n) - bit(walk(s),n+1))}

* switch lines at DVDD through 1 kohm
bt0 ST0 0 v = msb(v(STEP)) > 0 ? dvdd : 0
bt1 ST1 0 v = msb(v(STEP)) > 1 ? dvdd : 0
bt2 ST2 0 v = msb(v(STEP)) > 2 ? dvdd : 0
bt3 ST3 0 v = msb(v(STEP)) > 3 ? dvdd : 0
bt4 ST4 0 v = msb(v(STEP)) > 4 ? dvdd : 0
bt5 ST5 0 v = msb(v(STEP)) > 5 ? dvdd : 0
bt6 ST6 0 v = msb(v(STEP)) > 6 ? dvdd : 0
bb0 ST7 0 v = gray(v(STEP),0)*dvdd
bb1 ST8 0 v = gray(v(STEP),1)*dvdd
bb2 ST9 0 v = gray(v(STEP),2)*dvdd
bb3 ST10 0 v = gray(v(STEP),3)*dvdd
bb4 ST11 0 v = gray(v(STEP),4)*dvdd
rs0 ST0 SEL0 1k
rs1 ST1 SEL1 1k
rs2 ST2 SEL2 1k
rs3 ST3 SEL3 1k
rs4 ST4 SEL4 1k
rs5 ST5 SEL5 1k
rs6 ST6 SEL6 1k
rs7 ST7 SEL7 1k
rs8 ST8 SEL8 1k
rs9 ST9 SEL9 1k
rs10 ST10 SEL10 1k
rs11 ST11 SEL11 1k
bcode CODE 0 v = 32*msb(v(STEP)) + 1*gray(v(STEP),0) + 2*gray(v(STEP),1) + 4*gray(v(STEP),2) + 8*gray(v(STEP),3) + 16*gray(v(STEP),4)

xdut AVDD 0 DVDD 0 IREF PAD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 jundac

* load, 1 kohm in parallel with 10 pF
vload PAD LOAD 0
rload LOAD 0 1k
cload PAD 0 10p

.control
set num_threads=1
option klu
save i(vload) v(code)
dc vstep 0 255 1
let code = v(code)
let ipad = i(vload)
write linearity.raw code ipad
.endc
.end

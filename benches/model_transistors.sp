* measure.dacmodel puts the title line and the includes of the header, the
* cells, cells/jundac.spice and model_lines.spice in front of this body.
* Everything runs on the one xdut, because a second instance or deck would
* draw another mismatch sample.

* supplies and reference
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
iref IREF 0 31.37u

xdut AVDD 0 DVDD 0 IREF OUT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 jundac
vpad OUT PAD 0

* load, 1 kohm in parallel with 10 pF
rload PAD 0 1k
cload PAD 0 10p

* pad forcing, open during the sweep
rforce PAD FORCE 1e12
vforce FORCE 0 0
iprobe 0 PAD dc 0 ac 1

.control
set num_threads=1
option klu
save i(vpad) v(code) v(group) v(pad) v(xdut.core) v(iref) v(avdd)

* every code into the load, settled as in benches/linearity.sp
option maxord=1 trtol=1e9
tran 1u 256u 0 1u
linearize v(code) i(vpad) v(pad) v(xdut.core) v(iref) v(avdd)
set settled = $curplot
setplot new
let code = {$settled}.v(code)[1,256]
let ipad = {$settled}.i(vpad)[1,256]
let vpad = {$settled}.v(pad)[1,256]
let vcore = {$settled}.v(xdut.core)[1,256]
let vref = {$settled}.v(avdd)[1,256] - {$settled}.v(iref)[1,256]
write model_sweep.raw code ipad vpad vcore vref

* pad held: code 0 at three pad voltages, then each group alone at two
alter rforce = 1e-3
dc vforce 0 1 0.5
let group = v(group)
let ipad = i(vpad)
let vpad = v(pad)
let vcore = v(xdut.core)
write model_leakage.raw group ipad vpad vcore
dc vforce 0 1 1 vgroup 1 12 1
let group = v(group)
let ipad = i(vpad)
let vpad = v(pad)
let vcore = v(xdut.core)
write model_groups.raw group ipad vpad vcore

* pad admittance at mid scale into the load
alter rforce = 1e12
alter vstep dc = 128
ac lin 1 10meg 10meg
let ipad = i(vpad)
let vpad = v(pad)
let vcore = v(xdut.core)
set acplot = $curplot
setplot new
let frequency = real({$acplot}.frequency)
let ipad_re = real({$acplot}.ipad)
let ipad_im = imag({$acplot}.ipad)
let vpad_re = real({$acplot}.vpad)
let vpad_im = imag({$acplot}.vpad)
let vcore_re = real({$acplot}.vcore)
let vcore_im = imag({$acplot}.vcore)
write model_ac.raw frequency ipad_re ipad_im vpad_re vpad_im vcore_re vcore_im
.endc

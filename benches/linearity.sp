jundac static linearity, one settled operating point a code
.include cells/jundac.spice
.include benches/model_lines.spice

* supplies and reference
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
iref IREF 0 31.37u
ven EN 0 {dvdd}

xdut AVDD 0 DVDD 0 IREF PAD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 EN jundac

* load, 1 kohm in parallel with 10 pF
vload PAD LOAD 0
rload LOAD 0 1k
cload PAD 0 10p

.control
set num_threads=1
option klu

* Each code is reached by a transient, because Newton from the previous code
* diverges at most line flips (the kit's PSP has no $limit). Backward Euler
* with the truncation check off takes each flip in sub-ns steps and then
* doubles the step, so the last point of each hold is the code's operating
* point. See doc/failures/linearity_sweep.rst.
option maxord=1 trtol=1e9
save i(vload) v(code)
tran 1u 256u 0 1u

* last point of each hold, steps 0 to 255
linearize v(code) i(vload)
set settled = $curplot
setplot new
let code = {$settled}.v(code)[1,256]
let ipad = {$settled}.i(vload)[1,256]
write linearity.raw code ipad
.endc
.end

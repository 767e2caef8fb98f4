* measure.posts.fit puts the title line, the corner's supplies and the
* includes of the fitted card and model_lines.spice in front of this body.
* The fixture is that of benches/model_transistors.sp, so the compiled model
* meets the transistors' held points at the same forced pad voltages. The
* model is smooth, so the tolerances are far tighter than the transistors'.
.option reltol=1e-7 abstol=1e-15 vntol=1e-9

vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
ven EN 0 {dvdd}
iref IREF 0 31.37u

ndut AVDD 0 DVDD 0 IREF OUT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 EN jundac_fit
vpad OUT PAD 0

* load, 1 kohm in parallel with 10 pF
rload PAD 0 1k
cload PAD 0 10p

* pad forcing, open at full scale
rforce PAD FORCE 1e12
vforce FORCE 0 0

.control
pre_osdi jundac.osdi
set num_threads=1
save i(vpad) v(code) v(group) v(force)

* pad held: each group alone at two pad voltages
alter rforce = 1e-3
dc vforce 0 1 1 vgroup 1 12 1
let group = v(group)
let force = v(force)
let ipad = i(vpad)
write fit_model_groups.raw group force ipad

* code 255 into the load; the lines spell code 255 at step 234 of the walk
alter rforce = 1e12
alter vstep dc = 234
op
let code = v(code)
let ipad = i(vpad)
write fit_model_fullscale.raw code ipad
.endc

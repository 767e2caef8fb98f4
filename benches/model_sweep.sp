* measure.posts.model puts the title line, the corner's supplies and the
* includes of the fitted cards and model_lines.spice in front of this body.
* The model is smooth, so the tolerances are far tighter than in the
* transistor run, where they would cost time.
.option reltol=1e-7 abstol=1e-15 vntol=1e-9

vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
ven EN 0 {dvdd}

* every term, then each term alone, then none
ndut AVDD 0 DVDD 0 IREF PAD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 EN jundac_fit
iref IREF 0 31.37u
vload PAD LOAD 0
rload LOAD 0 1k
cload PAD 0 10p

nmismatch AVDD 0 DVDD 0 IREF_M PAD_M SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 EN jundac_mismatch
iref_m IREF_M 0 31.37u
vload_m PAD_M LOAD_M 0
rload_m LOAD_M 0 1k
cload_m PAD_M 0 10p

nresistance AVDD 0 DVDD 0 IREF_R PAD_R SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 EN jundac_resistance
iref_r IREF_R 0 31.37u
vload_r PAD_R LOAD_R 0
rload_r LOAD_R 0 1k
cload_r PAD_R 0 10p

nleakage AVDD 0 DVDD 0 IREF_L PAD_L SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 EN jundac_leakage
iref_l IREF_L 0 31.37u
vload_l PAD_L LOAD_L 0
rload_l LOAD_L 0 1k
cload_l PAD_L 0 10p

nideal AVDD 0 DVDD 0 IREF_I PAD_I SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 EN jundac_ideal
iref_i IREF_I 0 31.37u
vload_i PAD_I LOAD_I 0
rload_i LOAD_I 0 1k
cload_i PAD_I 0 10p

.control
pre_osdi jundac.osdi
set num_threads=1
save v(code) i(vload) i(vload_m) i(vload_r) i(vload_l) i(vload_i)
dc vstep 0 255 1
let code = v(code)
let full = i(vload)
let mismatch = i(vload_m)
let resistance = i(vload_r)
let leakage = i(vload_l)
let ideal = i(vload_i)
write model_currents.raw code full mismatch resistance leakage ideal

* powered down from code 255: EN low with the lines at 0 V, as the logic's
* gate drives them, then DVDD at 0 as well
alter vstep dc = 0
alter ven dc = 0
op
set enlow = $curplot
alter vdvdd dc = 0
op
set dvddoff = $curplot
setplot new
let powerdown = {$enlow}.i(vload)
let dvdd_off = {$dvddoff}.i(vload)
write model_currents_powerdown.raw powerdown dvdd_off
.endc

* the test puts the title line and the include of a fitted card in front of
* this body, and compiles the model next to it
.param vdd=3.3 dvdd=1.2

vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
ven EN 0 {dvdd}
vsel SEL 0 {dvdd}
iref IREF 0 31.37u

ndut AVDD 0 DVDD 0 IREF PAD SEL SEL SEL SEL SEL SEL SEL SEL SEL SEL SEL SEL EN jundac_fit
vload PAD LOAD 0
rload LOAD 0 1k

.control
pre_osdi jundac.osdi
set num_threads=1

* code 255, then EN low, then DVDD at 0, then DVDD below the detector
op
set running = $curplot
alter ven dc = 0
op
set enlow = $curplot
alter vdvdd dc = 0
alter vsel dc = 0
op
set dvddoff = $curplot
alter vdvdd dc = 0.3
alter ven dc = 0.3
alter vsel dc = 0.3
op
set dvddlow = $curplot

setplot new
let running = {$running}.i(vload)
let powerdown = {$enlow}.i(vload)
let iref_running = {$running}.v(iref)
let iref_powerdown = {$enlow}.v(iref)
let dvdd_off = {$dvddoff}.i(vload)
let dvdd_low = {$dvddlow}.i(vload)
write model_powerdown.raw running powerdown dvdd_off dvdd_low iref_running iref_powerdown
.endc

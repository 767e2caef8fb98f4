* measure.posts.spectrum puts the title line, the corner's supplies and the
* includes of the fitted card and the SEL sources in front of this body.
.option reltol=1e-7 abstol=1e-15 vntol=1e-9

vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
ven EN 0 {dvdd}
iref IREF 0 31.37u

* switch lines at DVDD through 1 kohm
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

ndut AVDD 0 DVDD 0 IREF PAD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 EN jundac_fit

* load, 1 kohm in parallel with 10 pF
rload PAD 0 1k
cload PAD 0 10p

* the step limit keeps the settled samples exact between edges
.control
pre_osdi jundac.osdi
set num_threads=1
save v(pad)
tran 10n $&record 0 10n
let vpad = v(pad)
write spectrum.raw vpad
.endc

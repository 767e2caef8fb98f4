jundac pin matrix, one JEDEC JS-001 stress a run, unpowered

.include cells/jundac.spice

* stress 1 and 2: PAD positive and negative to AVSS
* stress 3 and 4: PAD positive and negative to AVDD
* stress 5 and 6: AVDD positive and negative to AVSS
* The return pin is grounded and the other supply floats. A negative stress
* is the same tester charged negative.
.param zap_avdd={stress > 4.5 ? 1 : 0}
.param return_avdd={stress > 2.5 && stress < 4.5 ? 1 : 0}
.param polarity={floor(stress / 2) * 2 == stress ? -1 : 1}
.param hbm_volts={polarity*hbm_kv*1000}
.param open=100meg short=1m

* device under test, unpowered, DVSS joined to AVSS outside the macro
xdut avdd avss dvdd avss iref pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 en jundac
rdvdd dvdd avss {open}
riref iref avss {open}
rsel0 sel0 avss {open}
rsel1 sel1 avss {open}
rsel2 sel2 avss {open}
rsel3 sel3 avss {open}
rsel4 sel4 avss {open}
rsel5 sel5 avss {open}
rsel6 sel6 avss {open}
rsel7 sel7 avss {open}
rsel8 sel8 avss {open}
rsel9 sel9 avss {open}
rsel10 sel10 avss {open}
rsel11 sel11 avss {open}
ren en avss {open}
rpad pad 0 {open}

* return pin to ground, the other floating
ravss avss 0 {return_avdd > 0.5 ? open : short}
ravdd avdd 0 {return_avdd > 0.5 ? short : open}

* fast-edge tester on the stressed pin
.include benches/hbm_tester.spice
vtester tester_out zap 0
rzappad zap pad {zap_avdd > 0.5 ? 1e12 : short}
rzapavdd zap avdd {zap_avdd > 0.5 ? short : 1e12}

.control
set num_threads=1
save avdd avss pad xdut.core xdut.avdd_cl xdut.avss_cl i(vtester) i(vshort)
+ xdut.sw0 xdut.sw1 xdut.sw2 xdut.sw3 xdut.sw4 xdut.sw5 xdut.sw6 xdut.sw7 xdut.sw8 xdut.sw9 xdut.sw10 xdut.sw11
alter @cseries[capacitance] = 0.05e-12
alter @ltester[inductance] = 1.65e-6
alter @cshort_series[capacitance] = 0.05e-12
alter @lshort_tester[inductance] = 1.65e-6
tran 2n 3.2u 0 20n uic
let avdd = v(avdd)
let avss = v(avss)
let pad = v(pad)
let core = v(xdut.core)
let avdd_core = v(xdut.avdd_cl)
let avss_core = v(xdut.avss_cl)
let itester = i(vtester)
let ishort = i(vshort)
let sw0 = v(xdut.sw0)
let sw1 = v(xdut.sw1)
let sw2 = v(xdut.sw2)
let sw3 = v(xdut.sw3)
let sw4 = v(xdut.sw4)
let sw5 = v(xdut.sw5)
let sw6 = v(xdut.sw6)
let sw7 = v(xdut.sw7)
let sw8 = v(xdut.sw8)
let sw9 = v(xdut.sw9)
let sw10 = v(xdut.sw10)
let sw11 = v(xdut.sw11)
write matrix.raw avdd avss pad core avdd_core avss_core itester ishort sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11
.endc

.end

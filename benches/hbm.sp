hbm discharge from pad to avss, unpowered

.include cells/jundac.spice

* device under test, unpowered
xdut avdd 0 dvdd 0 iref pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 en jundac
rdvdd dvdd 0 100meg
riref iref 0 100meg
rsel0 sel0 0 100meg
rsel1 sel1 0 100meg
rsel2 sel2 0 100meg
rsel3 sel3 0 100meg
rsel4 sel4 0 100meg
rsel5 sel5 0 100meg
rsel6 sel6 0 100meg
rsel7 sel7 0 100meg
rsel8 sel8 0 100meg
rsel9 sel9 0 100meg
rsel10 sel10 0 100meg
rsel11 sel11 0 100meg
ren en 0 100meg

.param hbm_volts={hbm_kv*1000}
.include benches/hbm_tester.spice
vtester tester_out pad 0

.control
set num_threads=1
save avdd pad xdut.core i(vtester) i(vshort) @n.xdut.xpad.xrppd_avss_core_pad.nr1[ibody] @n.xdut.xclamp.xsg13_hv_nmos_gate_avdd_avss.nsg13_hv_nmos[ids]

* mid-window tester
tran 2n 3.2u 0 20n uic
let avdd = v(avdd)
let pad = v(pad)
let core = v(xdut.core)
let itester = i(vtester)
let irs = @n.xdut.xpad.xrppd_avss_core_pad.nr1[ibody]
let iclamp = @n.xdut.xclamp.xsg13_hv_nmos_gate_avdd_avss.nsg13_hv_nmos[ids]
let ishort = i(vshort)
write hbm_mid.raw avdd pad core itester irs iclamp ishort

* fast-edge tester
alter @cseries[capacitance] = 0.05e-12
alter @ltester[inductance] = 1.65e-6
alter @cshort_series[capacitance] = 0.05e-12
alter @lshort_tester[inductance] = 1.65e-6
tran 2n 3.2u 0 20n uic
let avdd = v(avdd)
let pad = v(pad)
let core = v(xdut.core)
let itester = i(vtester)
let irs = @n.xdut.xpad.xrppd_avss_core_pad.nr1[ibody]
let iclamp = @n.xdut.xclamp.xsg13_hv_nmos_gate_avdd_avss.nsg13_hv_nmos[ids]
let ishort = i(vshort)
write hbm_fast.raw avdd pad core itester irs iclamp ishort
.endc

.end

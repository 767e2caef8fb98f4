hbm discharge from pad to avss, unpowered

.include cells/jundac.spice

* device under test, unpowered
xdut avdd 0 dvdd 0 iref pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 jundac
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

* relay, closing over 0.2 ns at the start of the record
vrelay relay_control 0 pwl(0 0 0.2n 1)
.model relay aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=0.2 log=TRUE)

* The 1.4 pF across the resistor and the 7 uH put the tester near the middle
* of the JS-001 window, at 0.67 A/kV with a 5.8 ns rise and a 142 ns decay
* into a short.

* tester on the pad
ctester tester_charge 0 100p ic={hbm_kv*1000}
arelay relay_control (tester_charge tester_relay) relay
crelay tester_relay 0 1p
rtester tester_relay tester_series 1.5k
cseries tester_relay tester_series 1.4p
ltester tester_series tester_out 7u
cboard tester_out 0 1p
vtester tester_out pad 0

* same tester into a short
cshort_tester short_charge 0 100p ic={hbm_kv*1000}
ashort relay_control (short_charge short_relay) relay
cshort_relay short_relay 0 1p
rshort_tester short_relay short_series 1.5k
cshort_series short_relay short_series 1.4p
lshort_tester short_series short_out 7u
cshort_board short_out 0 1p
vshort short_out 0 0

.control
set num_threads=1
save avdd pad xdut.core i(vtester) i(vshort) @n.xdut.xpad.xrs.nr1[ibody] @n.xdut.xclamp.xm1.nsg13_hv_nmos[ids]
* ngspice caps the time step at the print step, so a fine print step costs minutes here
tran 2n 3.2u 0 uic

let avdd = v(avdd)
let pad = v(pad)
let core = v(xdut.core)
let itester = i(vtester)
let irs = -@n.xdut.xpad.xrs.nr1[ibody]
let iclamp = @n.xdut.xclamp.xm1.nsg13_hv_nmos[ids]
let ishort = i(vshort)
write hbm.raw avdd pad core itester irs iclamp ishort
.endc

.end

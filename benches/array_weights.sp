unit array group weights at full scale, one operating point
.include cells/bias_mirror.spice
.include cells/cascode_switches.spice
.include cells/pad_network.spice

* supplies and reference
vavdd AVDD 0 {vdd}
iref IREF 0 31.37u

xbias IREF VBP VBC 0 AVDD AVDD 0 bias_mirror
xdut S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 VBP AVDD unit_array

* one ammeter a group drain
vs0 S0 C0 0
vs1 S1 C1 0
vs2 S2 C2 0
vs3 S3 C3 0
vs4 S4 C4 0
vs5 S5 C5 0
vs6 S6 C6 0
vs7 S7 C7 0
vs8 S8 C8 0
vs9 S9 C9 0
vs10 S10 C10 0
vs11 S11 C11 0

* every group steered to CORE, gates through 1 kohm
von ON 0 0
voff OFF 0 {vdd}
ron ON SW 1k
roff OFF SWB 1k
xswitch C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 SW SW SW SW SW SW SW SW SW SW SW SW SWB SWB SWB SWB SWB SWB SWB SWB SWB SWB SWB SWB VBC CORE AVDD 0 cascode_switches
xpad PAD CORE AVDD 0 pad_network

* load, 1 kohm in parallel with 10 pF
rload PAD 0 1k
cload PAD 0 10p

.control
set num_threads=1
op
let weight = vector(12)
let weight[0] = 32
let weight[1] = 32
let weight[2] = 32
let weight[3] = 32
let weight[4] = 32
let weight[5] = 32
let weight[6] = 32
let weight[7] = 1
let weight[8] = 2
let weight[9] = 4
let weight[10] = 8
let weight[11] = 16
let current = vector(12)
let current[0] = i(vs0)
let current[1] = i(vs1)
let current[2] = i(vs2)
let current[3] = i(vs3)
let current[4] = i(vs4)
let current[5] = i(vs5)
let current[6] = i(vs6)
let current[7] = i(vs7)
let current[8] = i(vs8)
let current[9] = i(vs9)
let current[10] = i(vs10)
let current[11] = i(vs11)

* error of each group against its weight times the mean unit, in LSB
let unit = mean(current)*length(current)/255
let error = current/unit - weight
let weight_error_lsb = vecmax(abs(error))
let unit_ua = unit*1e6
print error
echo "unit_ua = $&unit_ua"
echo "weight_error_lsb = $&weight_error_lsb"
.endc
.end

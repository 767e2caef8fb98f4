* measure.dacmodel puts the title line, the includes of the header, the
* cells, cells/jundac.spice and model_lines.spice, staircase and
* powerdown_cases (both 1 for the model bench, 0 for the fit and spectrum
* benches) in front of this body.
* Everything runs on the one xdut, because a second instance or deck would
* draw another mismatch sample.

* supplies and reference
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
ven EN 0 {dvdd}
.csparam level={dvdd}
iref IREF 0 31.37u

xdut AVDD 0 DVDD 0 IREF OUT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 EN jundac
vpad OUT PAD 0

* lines of the powered-down cases, open until then
vlines LINES 0 0
rl0 LINES SEL0 1e12
rl1 LINES SEL1 1e12
rl2 LINES SEL2 1e12
rl3 LINES SEL3 1e12
rl4 LINES SEL4 1e12
rl5 LINES SEL5 1e12
rl6 LINES SEL6 1e12
rl7 LINES SEL7 1e12
rl8 LINES SEL8 1e12
rl9 LINES SEL9 1e12
rl10 LINES SEL10 1e12
rl11 LINES SEL11 1e12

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

* No operating point may come from ngspice's last fallback, a transient
* from all nodes at zero that leaves the shifters' latches wherever 10 us
* took them: a step size of 0 turns it off, so a point that Newton, gmin
* and source stepping all miss ends the run with an error. The first three
* numbers keep the default first iteration and the dynamic gmin and source
* stepping.
optran 1 1 1 0 10u 0

* switch gates, so that measure.dacmodel can check every held point's lines
set gates = ( sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 )
save i(vpad) v(code) v(group) v(pad) v(force) v(xdut.core) v(iref) v(avdd)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  save v(xdut.sw{$k}) v(xdut.swb{$k})
end

* every code into the load, settled as in benches/linearity.sp
* Only the model bench walks the codes: the fit needs the held points below.
if staircase > 0.5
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
end

* Between the two CORE voltages a group's current moves by a few nA, below
* what the run's reltol of 1e-4 resolves, so the held points are solved tighter.
option reltol=1e-6

* pad held: code 0 at three pad voltages, then each group alone at two
* Each DC analysis starts from all nodes at zero: Newton fails on the first
* iteration (IREF sees only gates) and dynamic gmin stepping finds the
* point. Within a sweep, a point that Newton misses from the one before
* falls back to gmin stepping from zero as well.
alter rforce = 1e-3
dc vforce 0 1 0.5
let group = v(group)
let force = v(force)
let ipad = i(vpad)
let vpad = v(pad)
let vcore = v(xdut.core)
let vref = v(avdd) - v(iref)
let avdd = v(avdd)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let sw{$k} = v(xdut.sw{$k})
  let swb{$k} = v(xdut.swb{$k})
end
write model_leakage.raw group force ipad vpad vcore vref avdd $gates
dc vforce 0 1 1 vgroup 1 12 1
let group = v(group)
let force = v(force)
let ipad = i(vpad)
let vpad = v(pad)
let vcore = v(xdut.core)
let vref = v(avdd) - v(iref)
let avdd = v(avdd)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let sw{$k} = v(xdut.sw{$k})
  let swb{$k} = v(xdut.swb{$k})
end
write model_groups.raw group force ipad vpad vcore vref avdd $gates

* code 255 into the load; the lines spell code 255 at step 234 of the walk
alter rforce = 1e12
alter vstep dc = 234
op
let code = v(code)
let ipad = i(vpad)
let avdd = v(avdd)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let sw{$k} = v(xdut.sw{$k})
  let swb{$k} = v(xdut.swb{$k})
end
write model_fullscale.raw code ipad avdd $gates

option reltol=1e-4

* pad admittance at mid scale into the load
* The AC analysis keeps no operating point, so the same point is solved
* first under the same options, for its lines to be checked.
alter vstep dc = 128
op
let code = v(code)
let avdd = v(avdd)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let sw{$k} = v(xdut.sw{$k})
  let swb{$k} = v(xdut.swb{$k})
end
write model_mid.raw code avdd $gates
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

* powered down from code 255: EN low, then DVDD, EN and every line at 0 V
* In both cases the lines fall with EN, as the logic's gate drives them.
* Each case is a transient read 8 to 10 us after it starts, because Newton
* finds no operating point with the bias off. The lines come from LINES, as
* behind the staircase sources the bias-off transient takes steps of a few ns.
* The staircase's trtol and order do not serve these transients: with them
* the DVDD ramp's step overshoots to 0.3 us and ends as timestep too small
* at one mismatch sample, so ngspice's default control stands here.
* Only the model bench asks for these cases.
if powerdown_cases > 0.5
  option trtol=7 maxord=2
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11
    alter rs{$k} = 1e12
    alter rl{$k} = 1k
  end
  alter vlines dc = $&level
  alter @vlines[pwl] = [ 0 $&level 1u $&level 1.002u 0 ]
  alter @ven[pwl] = [ 0 $&level 1u $&level 1.002u 0 ]
  tran 20n 11u 0 100n
  meas tran powerdown avg i(vpad) from=9u to=11u
  set enlow = $curplot
  alter @vlines[pwl] = [ 0 $&level 1u $&level 1.002u 0 ]
  alter @ven[pwl] = [ 0 $&level 1u $&level 2u 0 ]
  alter @vdvdd[pwl] = [ 0 $&level 1u $&level 2u 0 ]
  tran 20n 11u 0 100n
  meas tran dvdd_off avg i(vpad) from=9u to=11u
  set dvddoff = $curplot
  setplot new
  let powerdown = {$enlow}.powerdown
  let dvdd_off = {$dvddoff}.dvdd_off
  write model_powerdown.raw powerdown dvdd_off
end
.endc

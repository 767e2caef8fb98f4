transmission line pulse into the esd clamp, avdd against avss

.include cells/esd_clamp.spice

* device under test, unpowered before the pulse
xdut avdd 0 esd_clamp

* 100 ns square current pulse with 2 ns edges
.param amplitude=0.1
itlp 0 tlp pulse(0 {amplitude} 5n 2n 2n 98n 1u)
vsense tlp avdd 0

.control
set num_threads=1
save avdd i(vsense)

* one transient for each amplitude, means over 70 to 90 ns into the pulse
compose amplitudes values 0.1 0.2 0.4 0.7 1.0 1.33 1.7 2.0 2.33 2.67
let count = length(amplitudes)
let point = 0
while point < count
  let next = amplitudes[point]

  * ngspice goes on after a measure fails, so each name first resolves to a
  * placeholder in the const plot that the check below refuses
  let finish = 0
  let avdd_mean = 1e9
  let current_mean = 0

  alterparam amplitude=$&next
  reset
  tran 0.1n 110n
  let finish = vecmax(time)
  meas tran avdd_mean avg v(avdd) from=75n to=95n
  meas tran current_mean avg i(vsense) from=75n to=95n
  let volts = avdd_mean
  let amps = current_mean

  * every point from its own transient, or the run stops with an error
  let fresh = finish gt 109n and abs(current_mean / next - 1) lt 0.02 and avdd_mean lt 1e9
  if not fresh
    echo "point $&point at $&next A has no measure of its own"
    quit 1
  end
  echo "iv_i_$&point = $&amps"
  echo "iv_v_$&point = $&volts"
  if abs(next - 1.33) lt 1e-6
    echo "v_1p33a_v = $&volts"
  end
  if abs(next - 2.67) lt 1e-6
    echo "v_2p67a_v = $&volts"
  end

  * the loop's own vectors live in the const plot
  setplot const
  let point = point + 1
end
.endc

.end

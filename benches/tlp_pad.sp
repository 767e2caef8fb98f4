transmission line pulse into the pad network, returned through avdd

.include cells/pad_network.spice

* device under test, unpowered, avss and core left floating
xdut pad core avdd avss pad_network
vavdd avdd 0 0
ravss avss 0 100meg
rcore core 0 100meg

* 100 ns square current pulse with 2 ns edges
.param amplitude=0.1
itlp 0 tlp pulse(0 {amplitude} 5n 2n 2n 98n 1u)
vsense tlp pad 0

.control
set num_threads=1
save pad avdd i(vsense)

* one transient for each amplitude, means over 70 to 90 ns of the pulse
compose amplitudes values 0.1 0.2 0.4 0.7 1.0 1.33 1.7 2.0 2.33 2.67
let count = length(amplitudes)
let point = 0
while point < count
  let next = amplitudes[point]

  * ngspice goes on after a measure fails, so each name first resolves to a
  * placeholder in the const plot that the check below refuses
  let finish = 0
  let pad_mean = 1e9
  let avdd_mean = 1e9
  let current_mean = 0

  alterparam amplitude=$&next
  reset
  tran 0.1n 110n
  let finish = vecmax(time)
  meas tran pad_mean avg v(pad) from=75n to=95n
  meas tran avdd_mean avg v(avdd) from=75n to=95n
  meas tran current_mean avg i(vsense) from=75n to=95n
  let volts = pad_mean - avdd_mean
  let amps = current_mean

  * every point from its own transient, or the run stops with an error
  let fresh = finish gt 109n and abs(current_mean / next - 1) lt 0.02 and pad_mean lt 1e9 and avdd_mean lt 1e9
  if not fresh
    echo "point $&point at $&next A has no measure of its own"
    quit 1
  end
  echo "iv_i_$&point = $&amps"
  echo "iv_v_$&point = $&volts"
  if abs(next - 1.33) lt 1e-6
    echo "pad_avdd_1p33a_v = $&volts"
  end
  if abs(next - 2.67) lt 1e-6
    echo "pad_avdd_2p67a_v = $&volts"
  end

  * the loop's own vectors live in the const plot
  setplot const
  let point = point + 1
end
.endc

.end

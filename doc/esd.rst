Pad protection and AVDD clamp
=============================

A positive discharge from PAD to AVSS with the chip unpowered flows through
the primary PMOS diode into AVDD and through the RC-triggered clamp to AVSS.
The clamp therefore sets the AVDD peak, and the diodes and the series
resistor set how far PAD and CORE rise above it.

Pad network
-----------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Purpose
   * - Primary PMOS diode, drain at PAD, gate, source and well at AVDD
     - 4000 um at L 1 um, 2000 copies
     - carries the discharge into AVDD; width set by its drain series
       resistance
   * - Primary NMOS diode, drain at PAD, gate, source and body at AVSS
     - 1500 um at L 1 um, 1500 copies
     - negative discharges
   * - Series resistor (rppd)
     - 20 um by 11.3 um, 150 ohm at tt
     - limits the current into the secondary pair, and carries 2 mA DC at
       0.1 mA/um
   * - Secondary pair at CORE
     - 100 um each, 100 copies
     - clamps CORE to the rails

Every diode is split with ``m`` on the kit device so that no copy passes the
PSP junction current limit (2.0 mA NMOS, 2.45 mA PMOS) at a 4 kV peak.

Clamp
-----

The detector is an rhigh of 266 kohm from AVDD and a 5.0 pF cap_cmim to AVSS
(RC 1.33 us at typical, 0.78 us at bcs and 85 C, 2.12 us at wcs and -40 C).
Three sg13_hv inverters drive the gate of a 4000 um clamp NMOS at L 0.5 um.
The first inverter trips at 0.75 AVDD at typical. The gate driver has 800 um
of PMOS, and a 3 pF cap_cmim from AVDD to the clamp gate couples the gate up
with the first few hundred picoseconds of a fast edge, before the driver has
charged it. Bleeders of 540 kohm on the first inverter's output and 112 kohm
on the clamp gate hold the chain off through the low part of a slow
power-up.

The AVDD decoupling capacitor of the top level (cap_cmim, 80 um by 80 um)
is part of the charge budget of the first nanosecond. It is 9.6 pF at
typical, 8.6 pF at bcs and 10.6 pF at wcs, and the junctions and gates on
AVDD add to it.

The discharge figures come from compact models without snapback or
self-heating. The RC and trip-point figures of this section come from plain
ngspice runs of the clamp schematic during design.

Gate capacitor trade
--------------------

Without the gate capacitor the fast-edge tester lifted AVDD to 4.80 V at
4 kV with ss transistors against bcs passives at 85 C, 0.2 V under the
5.0 V row (``doc/failures/clamp_fast_edge.rst``). The 3 pF capacitor costs
about 2000 um2 of cap_cmim, a third of the decoupling capacitor. The 4 kV
peak is now set by the clamp's on-voltage at the tester's peak current, so
only a wider clamp would lower it further.

The capacitor carries no DC current, and the idle current does not change.
It adds to the current through the clamp during a slow power-up. Both
clamp rows were run with ``signoff sim signoff/jundac.toml clamp_idle`` and
``clamp_powerup`` at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Idle current at 3.6 V, 85 C (uA)
     - 0.014
     - 0.004
     - 0.058
     - 1.0
   * - Power-up peak, 100 us ramp, without the capacitor (uA)
     - 0.54
     - 0.77
     - 0.51
     - 100
   * - Power-up peak, 100 us ramp, with the capacitor (uA)
     - 0.76
     - 1.37
     - 0.61
     - 100

With ff transistors against wcs passives at 85 C (``signoff sim
benches/crossings.toml clamp_powerup --corner ff_wcs_hot``) the power-up
peak is 0.78 uA and the idle current 0.058 uA.

HBM testbench
-------------

The hbm bench zaps PAD of the unpowered DAC from 100 pF through 1.5 kohm and
a series inductance, with 1 pF of stray capacitance on either side, and runs
the discharge once with each of two testers inside the JEDEC JS-001 window.
A copy of each tester into a short gives its own waveform figures.

.. list-table::
   :header-rows: 1

   * - Tester
     - Series inductance
     - Across the resistor
     - Into a short
   * - mid
     - 7 uH
     - 1.4 pF
     - 0.668 A/kV, 5.76 ns rise, 142 ns decay
   * - fast
     - 1.65 uH
     - 0.05 pF
     - 0.642 A/kV, 2.06 ns rise, 151 ns decay

The fast tester rises like an RL step, at up to 2.4 A/ns at 4 kV. A
piecewise-linear source sets breakpoints every 0.03 ns through the first
5 ns, so the simulator step on its edge stays at or below 0.016 ns. The
rest of the 3.2 us record runs with a maximum step of 20 ns. Both testers
deliver at least 99.7 % of their charge into PAD.

The bench prints the worse of the two testers as ``avdd_peak_v``,
``pad_peak_v``, ``core_peak_v``, ``avdd_late_peak_v`` and
``clamp_release_us``, and every figure of each tester under its own name
(``mid_avdd_peak_v``, ``fast_avdd_peak_v`` and so on). The tester rows judge
both testers, because each prints its waveform figures under the same
names. Two more rows hold the fast tester's rise to 2.0 to 2.1 ns and its
largest step on the edge to 0.02 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``avdd_peak_v``
     - largest AVDD over the record
   * - ``avdd_late_peak_v``
     - largest AVDD from 0.5 us into the discharge on
   * - ``clamp_catch_ns``
     - time at which the clamp current first equals the tester current
   * - ``clamp_release_us``
     - time after the catch at which the clamp current falls below half the
       tester current
   * - ``pad_avdd_peak_v``, ``irs_peak_ma``
     - largest PAD - AVDD and R_s current

Times count from the moment the short-circuit current passes 1 % of its
peak. The release uses half the tester current because part of it always
flows elsewhere on AVDD, from a few percent early in the tail to about a
quarter late in it, so the clamp current sits under the tester current even
while the clamp is fully on.

One hbm run (two transients, 2 or 4 kV at one temperature) takes 51 CPU
seconds at tt, 4 kV, 85 C on one thread, against 33 s for the single
mid-window transient it replaced.

Measured figures
----------------

Schematic figures of the clamp and the pad network, with the extracted unit
array, from ``signoff sim signoff/jundac.toml hbm --corner tt`` (and
``--corner ss``, ``--corner ff``) and ``signoff sim benches/crossings.toml
hbm --corner ss_bcs_hot`` (ss transistors against bcs passives). Where a
cell holds two values, the first is the mid tester and the second the fast
one. The late peak and the release are the worse of the two testers.

.. list-table:: 2 kV
   :header-rows: 1

   * - Corner
     - AVDD peak (V)
     - Late AVDD peak (V)
     - Clamp release (us)
     - PAD peak (V)
     - CORE peak (V)
   * - tt, -40 C
     - 2.37 / 2.59
     - 1.51
     - 0.75
     - 4.84 / 4.73
     - 3.18 / 3.21
   * - tt, 85 C
     - 2.73 / 2.87
     - 1.49
     - 0.86
     - 5.26 / 5.14
     - 3.48 / 3.42
   * - ss, -40 C
     - 2.56 / 2.68
     - 1.33
     - 1.02
     - 5.08 / 4.96
     - 3.41 / 3.35
   * - ss, 85 C
     - 2.93 / 2.96
     - 1.44
     - 0.84
     - 5.49 / 5.36
     - 3.69 / 3.62
   * - ff, -40 C
     - 2.20 / 2.51
     - 1.53
     - 0.82
     - 4.63 / 4.53
     - 2.99 / 3.12
   * - ff, 85 C
     - 2.56 / 2.80
     - 1.66
     - 0.70
     - 5.06 / 4.94
     - 3.29 / 3.34
   * - ss_bcs_hot, -40 C
     - 2.56 / 2.82
     - 1.84
     - 0.78
     - 5.07 / 4.96
     - 3.43 / 3.50
   * - ss_bcs_hot, 85 C
     - 2.93 / 3.13
     - 1.98
     - 0.69
     - 5.49 / 5.36
     - 3.71 / 3.74

.. list-table:: 4 kV
   :header-rows: 1

   * - Corner
     - AVDD peak (V)
     - Late AVDD peak (V)
     - Clamp release (us)
     - PAD peak (V)
     - CORE peak (V)
   * - tt, -40 C
     - 3.65 / 3.55
     - 1.65
     - 1.10
     - 7.55 / 7.34
     - 4.57 / 4.46
   * - tt, 85 C
     - 4.20 / 4.09
     - 1.80
     - 0.83
     - 8.25 / 8.03
     - 4.96 / 4.91
   * - ss, -40 C
     - 4.03 / 3.91
     - 1.63
     - 0.90
     - 8.05 / 7.82
     - 4.97 / 4.85
   * - ss, 85 C
     - 4.57 / 4.46
     - 1.64
     - 0.96
     - 8.72 / 8.49
     - 5.32 / 5.28
   * - ff, -40 C
     - 3.35 / 3.26
     - 1.84
     - 0.68
     - 7.16 / 6.96
     - 4.24 / 4.15
   * - ff, 85 C
     - 3.87 / 3.78
     - 1.98
     - 0.71
     - 7.86 / 7.66
     - 4.62 / 4.59
   * - ss_bcs_hot, -40 C
     - 4.03 / 3.91
     - 2.15
     - 0.66
     - 8.04 / 7.81
     - 4.99 / 4.87
   * - ss_bcs_hot, 85 C
     - 4.58 / 4.46
     - 2.35
     - 0.69
     - 8.72 / 8.48
     - 5.37 / 5.30

At tt and 85 C the two testers compare as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 kV, mid
     - 2 kV, fast
     - 4 kV, mid
     - 4 kV, fast
   * - AVDD peak (V) and its time (ns)
     - 2.73 at 10.1
     - 2.87 at 0.38
     - 4.20 at 10.1
     - 4.09 at 5.1
   * - AVDD at 0.5 ns / 1 ns (V)
     - 2.04 / 1.52
     - 2.50 / 2.19
     - 2.45 / 1.91
     - 2.69 / 3.12
   * - clamp takes the tester current (ns)
     - 0.62
     - 0.41
     - 0.48
     - 0.34
   * - PAD - AVDD (V)
     - 2.53
     - 2.47
     - 4.06
     - 3.94
   * - R_s current peak (mA)
     - 11.8
     - 11.4
     - 22.5
     - 20.6

With the gate capacitor, the highest AVDD of the fast tester at 4 kV is the
plateau at its peak current, 5 ns in, and the mid tester's plateau at 10 ns
is higher because its peak current is. Over every corner, temperature and the
crossing, the AVDD peak is at most 3.13 V at 2 kV and 4.58 V at 4 kV (ss
transistors at 85 C), against the 5.0 V rows.

A copy of the DAC with every diode's copy count doubled (and the width of
each copy halved) was run in plain ngspice at ss and ff, 2 and 4 kV, both
temperatures, during design on an earlier revision of the top level.
PAD - AVDD moved by at most 1 % (ss, 85 C, 4 kV: 4.146 to
4.130 V) and the R_s current by at most 0.7 % (ff, -40 C, 4 kV: 31.43 to
31.21 mA). The AVDD peak did not change in four digits. That run is not
part of CI and has not been repeated on this revision.

Hold through the tail
---------------------

The first inverter trips below its 0.75 AVDD target at -40 C (0.714 AVDD at
ss and 0.745 at ff, 3.0 V, in plain ngspice runs of the clamp schematic).
What the target stands for is the hold through the discharge tail, and that
is measured directly. The clamp stays fully on until 0.66 to 1.10 us into
the discharge, and from then on regulates AVDD in short bumps while the
detector charges. The late AVDD peak after 0.5 us is at most 1.98 V at 2 kV
and 2.35 V at 4 kV, both with ss transistors against bcs passives at 85 C,
more than 2.6 V under the 5.0 V row. The lower trip point at -40 C therefore
needs no change.

Open points
-----------

Oxide stress is not modelled. At 4 kV with ss transistors at 85 C, PAD
reaches 8.7 V, which the primary NMOS diode sees from drain to gate, and
CORE reaches 5.4 V across the switches.

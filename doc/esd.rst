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
of PMOS, so the clamp takes the tester current about 0.55 ns into the
discharge. Bleeders of 540 kohm on the first inverter's output and 112 kohm
on the clamp gate hold the chain off through the low part of a slow
power-up. The 10 pF AVDD decoupling capacitor of the top level is part of
the charge budget of the first nanosecond.

The discharge figures come from compact models without snapback or
self-heating. The RC and trip-point figures of this section come from plain
ngspice runs of the clamp schematic during design.

Measured figures
----------------

Schematic figures at tt from ``signoff sim signoff/jundac.toml hbm --corner
tt``, at -40 C and 85 C. The other corners are in the sign-off run's table.

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 kV, -40 C
     - 2 kV, 85 C
     - 4 kV, -40 C
     - 4 kV, 85 C
   * - AVDD peak (V)
     - 2.64
     - 2.78
     - 3.65
     - 4.21
   * - AVDD at 0.5 ns / 1 ns (V)
     - 2.49 / 1.39
     - 2.49 / 1.49
     - 1.98 / 1.68
     - 2.78 / 1.90
   * - PAD peak (V)
     - 4.84
     - 5.26
     - 7.55
     - 8.26
   * - PAD - AVDD (V)
     - 2.47
     - 2.53
     - 3.90
     - 4.06
   * - R_s current peak (mA)
     - 11.1
     - 11.8
     - 20.0
     - 21.3
   * - clamp takes the tester current (ns)
     - 0.56
     - 0.59
     - 0.42
     - 0.45

The tester gives 0.668 A per kV into a short, a 5.75 ns rise and a 141.6 ns
decay, and delivers 99.9 % of its charge into PAD within the 3.2 us record.

A copy of the DAC with every diode's copy count doubled (and the width of
each copy halved) was run in plain ngspice at ss and ff, 2 and 4 kV, both
temperatures, during design on an earlier revision of the top level.
PAD - AVDD moved by at most 1 % (ss, 85 C, 4 kV: 4.146 to
4.130 V) and the R_s current by at most 0.7 % (ff, -40 C, 4 kV: 31.43 to
31.21 mA). The AVDD peak did not change in four digits. That run is not
part of CI and has not been repeated on this revision.

Open points
-----------

In plain ngspice runs of the clamp schematic during design, the first
inverter trips below 0.75 AVDD at ss, -40 C (0.714 at 3.0 V) and
at ff, -40 C (0.745 at 3.0 V). Those corners have the longest RC, so their
hold time is the largest. The clamp gate is not held fully on until 0.85 us.
The clamp instead regulates AVDD through the tail, with short bumps up to
2.45 V at 4 kV (ss transistors against bcs passives, 85 C). Oxide stress is
not modelled: at 4 kV the primary NMOS sees 8.7 V from drain to gate.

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
   * - Secondary PMOS at CORE, drain at CORE, the rest at AVDD
     - 100 um at L 1 um, 100 copies
     - clamps CORE to AVDD
   * - Secondary NMOS at CORE, drain at CORE, the rest at AVSS
     - 400 um at L 1 um, 400 copies
     - clamps CORE to AVSS, sized for the PAD-to-AVDD stress (see the pin
       matrix below)

Every diode is split with ``m`` on the kit device so that no copy passes the
PSP junction current limit (2.0 mA NMOS, 2.45 mA PMOS) at a 4 kV peak.

Drawn blocks
------------

Both blocks are drawn by gdstk scripts on the kit's layers
(``layout/pad_network.py`` and ``layout/esd_clamp.py``) and bring AVDD, AVSS
and, for the pad network, PAD up to labelled Metal5 straps across the whole
block, each under 30 um wide so that it needs no slits. The clamp's straps
cover its lower half (AVSS) and upper half (AVDD), each split in two with a
2 um gap.

.. list-table::
   :header-rows: 1

   * - Block
     - Outline
     - Devices as drawn
   * - pad_network
     - 197.8 um by 131.0 um
     - 2000 PMOS fingers of 2 um and 1500 NMOS fingers of 1 um, each array
       in its own guard ring (n+ tap ring at AVDD in the n-well, p+ ring at
       AVSS), 22 Metal3 and Metal4 columns alternating PAD and the supply,
       the rppd, and 100 PMOS and 400 NMOS secondary fingers of 1 um
   * - esd_clamp
     - 181.4 um by 157.2 um
     - 1600 clamp fingers of 5 um at L 0.5 um in eight rows with a substrate
       tap under every source bus, the three inverters, the capacitors on
       TopMetal1 and MIM, and the detector and bleeder resistors drawn as
       straight segments

Every drawn gate finger is one device in Magic's netlist, so the drawn
blocks keep at least the schematic's copy counts at its finger widths and no
finger passes IMAX. The clamp has four drawn fingers per schematic copy,
which also keeps its drain junction under IMAX in the AVDD-negative stress.
Both blocks are signed off, and every DAC bench simulates them, on Magic's
netlist after ``tools/merge_fingers.py`` has merged identical parallel
fingers into one instance with ``m`` equal to their count and their mean
drawn junction areas and perimeters (``make extract``: 4001 pad network
devices into 5, 1814 clamp devices into 28). The resistors of the clamp are
written straight in the schematic, with the kit's effective length of the
bent originals (266 kohm either way in a plain ngspice run).

Each block has its own configuration with the three corners of the lock and
a transmission-line-pulse row: 100 ns current pulses with 2 ns edges, the
voltage averaged from 70 to 90 ns. On the first drawn revision of the pad
network (100 secondary NMOS fingers) the merged netlist gave 2.5102 V at
1.33 A and 3.9982 V at 2.67 A at tt, against 2.5101 V and 3.9981 V from the
unmerged netlist with one device a finger, so merging moves nothing that
the rows read.

.. list-table:: TLP, ``signoff run signoff/pad_network.toml`` and ``signoff/esd_clamp.toml``, extracted
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - pad network, PAD - AVDD at 1.33 A (V)
     - 3.0
     - 2.510
     - 2.516
     - 2.482
   * - pad network, PAD - AVDD at 2.67 A (V)
     - none
     - 3.998
     - 4.022
     - 3.983
   * - clamp, AVDD - AVSS at 1.33 A (V)
     - 4.0
     - 1.850
     - 1.849
     - 1.848
   * - clamp, AVDD - AVSS at 2.67 A (V)
     - none
     - 2.566
     - 2.571
     - 2.567

The datasheet's TLP table and ``doc/plots/tlp.png`` give every point of the
last whole run. The 4000 um clamp of the first drawn revision read 2.561 V at
1.33 A and 3.961 V at 2.67 A at tt; the 8000 um clamp reads 1.850 V and
2.566 V.

Clamp
-----

The detector is an rhigh of 266 kohm from AVDD and a 5.0 pF cap_cmim to AVSS
(RC 1.33 us at typical, 0.78 us at bcs and 85 C, 2.12 us at wcs and -40 C).
Three sg13_hv inverters drive the gate of an 8000 um clamp NMOS at L 0.5 um.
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

The clamp stays off on an AVDD ramp from 0 V of 100 us or slower, the ramp
of the clamp_powerup and sequencing benches. A faster ramp looks like a
discharge to the detector and fires the clamp. Ramps of 1 to 5 us through
0.2 ohm and 1 nH fail, because AVDD rings through the inductance and each
ring trips the chain again, and the clamp conducts amperes for tens of
microseconds or longer. These ramps were simulated outside the benches, on
the extracted clamp with the decoupling capacitor, and no row covers them.

The discharge figures come from compact models without snapback or
self-heating. The RC and trip-point figures of this section come from plain
ngspice runs of the clamp schematic during design.

Floorplan and buses
-------------------

``layout/jundac.py`` (``make floorplan``) places the three drawn blocks,
outlines the bias mirror, the cascode switches with their level shifters and
the logic, and draws the AVDD, AVSS and PAD buses. Each bus is a TopMetal2
bar over its net's Metal5 straps in the pad network, and each block strap
reaches its bar through TopMetal1 strips with TopVia1 arrays onto the strap
and TopVia2 arrays into the bar. Every bar and strip is at most 29 um wide,
so that no TopMetal needs slits. The clamp sits 30 um higher than the pad
network, so that its AVDD strap lies under the AVDD bar and the TopMetal1
strip of its AVSS strap stays clear of its TopMetal1 capacitor plates. The
kit's KLayout deck finds no violation in build/gds/jundac.gds with every
drawn block in it (``make drc-macro``, density rules left out as in the
blocks' own runs).

.. image:: plots/jundac.png
   :width: 480

The script prints each segment's resistance from the drawn squares and cuts,
with the sheet and cut values of the kit's Magic extraction rules (TopMetal1
18 and 21 mohm/sq, TopMetal2 11 and 15 mohm/sq, TopVia1 2.2 and 4.0 ohm,
TopVia2 1.1 and 2.2 ohm a cut, typical and high). A tap draws its current
evenly along its length, which counts as a third of that length on the bar.

.. list-table:: ``make floorplan``
   :header-rows: 1

   * - Segment
     - Instance in cells/jundac.spice
     - Typical (ohm)
     - High (ohm)
     - Budget (ohm)
   * - AVDD pin to AVDD_CL
     - xbusvdd
     - 0.0379
     - 0.0525
     - none
   * - AVDD_CL to AVDD_PD
     - xbusvpd
     - 0.0417
     - 0.0581
     - 0.10
   * - AVSS_CL to AVSS pin
     - xbusscl
     - 0.0206
     - 0.0267
     - 0.10
   * - AVSS_PD to AVSS pin
     - xbusspd
     - 0.0580
     - 0.0792
     - 0.10
   * - PAD pin to PAD_D
     - xbuspad
     - 0.0312
     - 0.0434
     - 0.05

cells/jundac.spice carries these segments as the kit's Rparasitic at the
typical values. The kit gives Rparasitic a temperature coefficient and the
same value at every process corner, so the benches see the typical values
scaled with temperature, not the high column. The core takes its supplies at
the clamp (AVDD_CL, AVSS_CL), and the pad network its own at AVDD_PD and
AVSS_PD. With the buses, the AVDD pin peak at ss, 85 C rises from 2.93 to
2.97 V at 2 kV and from 4.58 to 4.67 V at 4 kV, and PAD from 5.47 to 5.63 V
and from 8.71 to 9.02 V (mid tester, ``signoff sim signoff/jundac.toml hbm
--corner ss --at hbm_kv=2,4 --at temp=85`` against the same with every bus
segment at 1 uohm). Those two runs were made with the 4000 um clamp and
were not repeated on the 8000 um clamp.

JS-001 pin matrix
-----------------

The ``matrix`` bench zaps one pin of the unpowered macro with the fast-edge
tester, returned through the other named pin with the third supply floating.

.. list-table::
   :header-rows: 1

   * - Stress
     - Stressed pin
     - Return
     - Path
   * - 1
     - PAD positive
     - AVSS
     - primary PMOS into AVDD, then the clamp
   * - 2
     - PAD negative
     - AVSS
     - primary NMOS
   * - 3
     - PAD positive
     - AVDD
     - primary PMOS
   * - 4
     - PAD negative
     - AVDD
     - the clamp from AVDD to AVSS, then the primary NMOS
   * - 5
     - AVDD positive
     - AVSS
     - the clamp
   * - 6
     - AVDD negative
     - AVSS
     - the clamp NMOS's drain junction

Each run prints the largest magnitude over the 3.2 us record of AVDD - AVSS
at the core (``rail_peak_v``), of CORE against AVSS, AVDD and the twelve
switch gates SW0 to SW11 whose devices reach CORE, the late peak of AVDD -
AVSS after 0.5 us, and PAD against both pins with its sign. Rows of the
project's own hold the four core figures under 5.0 V at 2 kV at every corner
and at -40 C and 85 C. The same at 4 kV are stretch rows of
benches/crossings.toml, run by ``make crossings`` outside CI to keep the CI
run within its time (36 more runs of about 28 s each), with the results in
doc/crossings.rst. The tester rows hold the matrix's tester too, in
magnitude for the negative stresses.

With the first drawn revision, PAD negative to AVDD put 4.58 V between CORE
and the switch gates at ss, 85 C, 2 kV: the clamp's 2.87 V plus 1.71 V
across the 100 um secondary NMOS, which carried the 18 mA that R_s let
through from a PAD 4.4 V below AVSS. That left 0.42 V to the 5.0 V row. The
secondary NMOS grew to 400 fingers, and the same stress gave 4.02 V, 1.14 V
of it across the secondary (``signoff sim signoff/jundac.toml matrix
--corner ss --at hbm_kv=2 --at stress=4 --at temp=85``). The trade is
junction capacitance and leakage on CORE and 9.5 um of block height.

With the 4000 um clamp, the 4 kV stretch rows still missed: CORE - AVSS
5.32 V under PAD positive to AVSS and CORE - AVDD 6.10 V under PAD negative
to AVDD, with ss transistors against bcs passives at 85 C. Each is the
clamp's voltage at the tester's peak plus one secondary drop, and the clamp's
voltage is the larger term. Plain ngspice runs of the matrix deck during
design, on the merged extractions with their device counts edited, weighed
the levers at that condition:

.. list-table:: Stress 1 CORE - AVSS and stress 4 CORE - AVDD at 4 kV, ss_bcs_hot, 85 C
   :header-rows: 1

   * - Change from the 4000 um clamp
     - Stress 1 (V)
     - Stress 4 (V)
     - Cost
   * - none
     - 5.32
     - 6.10
     -
   * - R_s 150 to 450 ohm
     - 5.21
     - 5.71
     - 0.3 V more drop of the 1 mA DAC current, headroom at 3.0 V
   * - secondary NMOS 400 to 1600 um
     - not run
     - 5.65
     - four times the secondary NMOS's junction capacitance and leakage
       on CORE
   * - clamp 6000 um
     - 4.25
     - 5.03
     - two more rows of fingers
   * - clamp 8000 um
     - 4.08
     - 4.56
     - four more rows, 29.4 um of block height, idle and power-up
       current

R_s and the secondaries move stress 4 by a few hundred millivolts at most,
while the clamp width moves both stresses. The clamp doubled to 8000 um
(``doc/failures/matrix_4kv_core.rst``), with R_s, the secondaries, the
driver and the gate capacitor unchanged. Its TLP voltage at 1.33 A fell from
2.56 to 1.85 V.

On the 8000 um clamp, ``make crossings`` (doc/crossings.rst) meets every
4 kV row at tt, ss and ff, -40 C and 85 C, and with ss transistors against
bcs passives at 85 C. The largest figures there, on commit 0476785 with the
power-down devices, are AVDD - AVSS 3.63 V, CORE - AVSS 4.14 V (stress 1),
CORE - AVDD 4.60 V and CORE - SW 3.53 V (stress 4), all with ss transistors
against bcs passives at 85 C. In the whole run of ``signoff run
signoff/jundac.toml`` on the same commit the 2 kV rows give, at ss, 85 C,
AVDD - AVSS 2.91 V (stress 4), CORE - AVSS 3.37 V (stress 1), CORE - AVDD
3.75 V and CORE - SW 3.00 V (stress 4), against 2.88, 3.62, 4.02 and
4.02 V with the 4000 um clamp. Before the power-down mode (each shifter
with its own keeper, no detector, IREF switch or EN line) CORE - SW under
stress 4 was 4.48 V at 4 kV and 3.19 V at 2 kV. Under stress 1 at 2 kV
(ss, 85 C) CORE - SW rose from 1.42 to 2.70 V: at its peak, 3.8 ns into the
zap with CORE at 2.77 V, the unary groups' gates SW0 to SW6 sit at 1.74 V
and the binary groups' SW7 to SW11 at 0.07 to 1.42 V (read from that run's
matrix.raw). Every other matrix figure of the datasheet's table moved by
less than 0.03 V. Which of the new devices moves the switch gates in the
zap was not separated by a run. Every 2 kV figure has at least
1.2 V of margin to its row. Under stress 4 at 2 kV, CORE - SW sits 0.75 V
under CORE - AVDD, where the two were equal with the 4000 um clamp; at
4 kV, ss, 85 C it sits 1.01 V under it (3.38 against 4.39 V). Under
stress 4 the switch gates sit near AVDD in the unpowered macro; why they
stay further under it at the lower peak was not examined in the waveforms.

Oxide of the primary diodes
---------------------------

The primary diodes are MOS devices held off by their gates. The primary PMOS
has its gate, source and well at AVDD and its drain at PAD, and the primary
NMOS has its gate, source and body at AVSS (cells/pad_network.spice, and the
same nets in the extracted netlist). PAD - AVDD therefore stands from
drain to gate across the gate oxide of the primary PMOS, and PAD - AVSS
across that of the primary NMOS. These are the protection devices at the
pin, so their oxides see the whole PAD excursion, while CORE and the switch
gates see only what R_s and the secondaries leave.

The matrix bench prints, for each stress, the peak of PAD - AVDD and of
PAD - AVSS over the 3.2 us record with its sign, and the datasheet's pin
matrix table names the oxide beside each column. At 2 kV that table holds the
whole sign-off run. At 4 kV both figures reach furthest with ss transistors
at 85 C in ``make crossings`` on commit 0ca1d46 (post logs under
build/crossings, extracted blocks):

.. list-table:: PAD peaks at 4 kV, ss, 85 C
   :header-rows: 1

   * - Stress
     - PAD - AVDD, primary PMOS (V)
     - PAD - AVSS, primary NMOS (V)
   * - PAD positive to AVSS
     - 4.23
     - 7.16
   * - PAD negative to AVSS
     - -7.50
     - -8.04
   * - PAD positive to AVDD
     - 4.35
     - 3.78
   * - PAD negative to AVDD
     - -11.09
     - -8.03

Under PAD negative to AVDD the current runs through the clamp and then the
primary NMOS in forward bias, so PAD sits more than a diode drop under AVSS
and the clamp's voltage further under AVDD. The primary PMOS's oxide then
sees the largest figure of the matrix. With ss transistors against bcs
passives at 85 C the same stress gives -11.07 V and -8.01 V.

The kit's PSP models of the sg13_hv devices have no snapback, no
self-heating and no oxide breakdown. The runs give the voltage that each
oxide sees in these models. They cannot show whether a parasitic bipolar of the
primary diodes would snap back and cut the peak, how far the drains heat in
the pulse, or whether an oxide survives its peak.

Release of the clamp
--------------------

After the tester's peak the clamp stays fully on while the detector holds
its input low, then releases in one step. At ss, 85 C, 2 kV, AVDD - AVSS at
the core peaks late at 1.27 to 1.28 V at 0.94 us for stresses 1, 4 and 5
alike, and at 4 kV at 1.39 V at 0.83 us. With ss transistors against bcs
passives at 85 C, 4 kV, the late peak is 1.88 to 1.89 V at 0.67 to 0.81 us.
The AVDD-positive stress, which has no diode drop in its path, releases
like the PAD stresses, because the release is set by the detector and the
tester's remaining current, not by the path. Stresses 2, 3 and 6 do not run
through the clamp's channel and show no step. These figures come from the
matrix runs of the whole sign-off run (2 kV) and of ``make crossings``
(4 kV), on the extracted blocks with the 8000 um clamp.

Gate capacitor trade
--------------------

Without the gate capacitor the fast-edge tester lifted AVDD to 4.80 V at
4 kV with ss transistors against bcs passives at 85 C, 0.2 V under the
5.0 V row (``doc/failures/clamp_fast_edge.rst``). The 3 pF capacitor costs
about 2000 um2 of cap_cmim, a third of the decoupling capacitor. With it,
the 4 kV peak was set by the clamp's on-voltage at the tester's peak
current, which the wider clamp then lowered: the hbm bench's AVDD peak at
ss, 85 C, 4 kV went from 4.67 to 3.45 V (whole sign-off runs, extracted
blocks). In plain ngspice runs during design on the merged extractions, a
4.5 pF capacitor on the 8000 um clamp lowered the 4 kV matrix figures by
0.17 V (stress 1) and 0.06 V (stress 4), already within their rows, so the
capacitor stayed at 3 pF.

The capacitor carries no DC current, and the idle current does not change.
It adds to the current through the clamp during a slow power-up. The first
three rows below were run on the 4000 um clamp with ``signoff sim
signoff/jundac.toml clamp_idle`` and ``clamp_powerup`` at each corner; the
last two come from the whole sign-off run on the extracted 8000 um clamp.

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
   * - Idle current at 3.6 V, 85 C, 8000 um clamp (uA)
     - 0.021
     - 0.006
     - 0.086
     - 1.0
   * - Power-up peak, 100 us ramp, 8000 um clamp (uA)
     - 0.94
     - 1.70
     - 0.83
     - 100

With ff transistors against wcs passives at 85 C (``signoff sim
benches/crossings.toml clamp_powerup --corner ff_wcs_hot``) the power-up
peak was 0.78 uA on the 4000 um clamp and is 1.00 uA on the 8000 um clamp
(doc/crossings.rst).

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

The tables of this section were measured before the pad network and the
clamp were drawn, on their schematics without the buses, and were not
repeated. The datasheet's generated tables hold the figures of the last
whole run. Schematic figures of the clamp and the pad network, with the
extracted unit array, from ``signoff sim signoff/jundac.toml hbm --corner tt`` (and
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
is measured directly. On the 8000 um clamp, the hbm bench's clamp stays
fully on until 0.79 to 1.43 us into the discharge over the three corners
of the whole sign-off run, and from then on regulates AVDD in short bumps
while the detector charges. The late AVDD peak after 0.5 us is at most
1.66 V at 2 kV and 1.88 V at 4 kV, both with ss transistors against bcs
passives at 85 C (``make crossings``), more than 3.1 V under the 5.0 V
row. The lower trip point at -40 C therefore
needs no change.

Open points
-----------

Oxide stress is not modelled. In the hbm bench at 4 kV with ss
transistors at 85 C, PAD reaches 7.4 V, which the primary NMOS diode sees
from drain to gate, and CORE 3.9 V. The pin matrix puts up to 11.1 V across
the primary PMOS's oxide (see Oxide of the primary diodes).

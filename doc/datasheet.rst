jundac datasheet
================

jundac is an 8-bit current-steering DAC for the analog output pin of a
general-purpose microcontroller on IHP SG13G2. It sources up to 1 mA
(3.922 uA a step) into PAD from AVDD, with no trim. Seven unary groups of
32 PMOS units carry the three MSBs and five binary groups of 16 to 1 units
carry the rest, each unit under a per-group cascode and switch pair. The pin
carries its own protection: dual diodes, a series resistor and a secondary
pair at the pad, and an RC-triggered clamp from AVDD to AVSS. The input
register and the 3-to-7 decoder run from DVDD.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - AVDD, AVSS
     - supply
     - analog
     - 3.0 to 3.6 V
   * - DVDD, DVSS
     - supply
     - digital
     - 1.08 to 1.32 V, DVSS joined to AVSS outside the macro
   * - IREF
     - input
     - AVDD
     - reference current, 31.37 uA (8 steps) sunk from this pin to AVSS
   * - CLK
     - input
     - DVDD
     - code taken on the rising edge, 50 MHz at most
   * - RST_N
     - input
     - DVDD
     - asynchronous, low forces code 0
   * - D[7:0]
     - input
     - DVDD
     - binary code
   * - EN
     - input
     - DVDD
     - high for operation, low powers the DAC down at once and keeps the code
   * - PAD
     - output
     - AVDD
     - current output, 0 to 1 mA

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - AVDD
     - 3.0 to 3.6 V
   * - AVDD ramp from 0 V
     - 100 us or slower
   * - DVDD
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 85 C
   * - Load
     - 1 kohm in parallel with 10 pF
   * - Reference
     - 31.37 uA from the bench, so that full scale is 1 mA. The wake-up
       figures are for a sink with no capacitance on IREF. With 15 pF on
       the pin the PAD current overshoots full scale after EN rises and
       wakeup_peak fails, and with 25 pF or more wakeup_us fails as well
       (doc/powerdown.rst).

A faster AVDD ramp can fire the clamp, because the detector cannot tell it
from a discharge. Ramps of 1 to 5 us through 0.2 ohm and 1 nH fail, the
clamp conducting amperes for tens of microseconds or longer (doc/esd.rst).

AVDD may come up before DVDD, ramping from 0 V over 100 us or longer. The
DVDD-absent detector then holds every switch pair at steer-to-AVSS and the
bias powered down, and the pad carries no cell current until DVDD is up, EN
is high and RST_N and a clock load a code. The same holds when DVDD falls
while AVDD stays.

Electrical characteristics
--------------------------

Every figure below comes from one run of ``signoff run
signoff/jundac.toml`` on commit e2538d6 (8 jobs on 8 cores, logs in
build/signoff/jundac), generated into ``datasheet_figures.rst`` by ``make
datasheet``. CI runs the same
configuration and fails when ``make datasheet-check`` finds that its figures
differ from the committed ones. The corners are tt (3.3 V, DVDD 1.2 V,
27 C), ss (3.0 V, DVDD 1.08 V, -40 C, wcs passives) and ff (3.6 V,
DVDD 1.32 V, 85 C, bcs passives), unless a row sets its own supply or
temperature. Rows with samples take the worst of that many fixed-seed
mismatch samples at every corner.

Each DAC bench simulates all six blocks from their layouts: the Magic
extraction of the unit array (capacitance only), and Magic's netlists of the
bias mirror, the cascode switches, the level shifters with the DVDD-absent
detector, the pad network and the clamp, each with identical parallel
fingers merged (``make extract``). The supply and pad buses of the floorplan
are the kit's Rparasitic, and the wires between blocks, which are drawn with
the macro, carry no load yet beyond the pad's and DVDD's 200 fF. The tables
call this "extracted blocks". The clamp benches hold the extracted clamp
alone, and the level shifter bench the extracted shifter. The fit bench
characterises the transistors at held points, fits the Verilog-A model and
compares the compiled model with them at the same points. The model bench
adds the transistors' settled sweep of all 256 codes and compares the
fitted model with it, for the same instance and sample, and the spectrum
bench clocks the fitted model. The flow bench times the routed
logic, and the logic bench runs the RTL. A row marked stretch is printed and
gates nothing, and ``logic_power`` only records the flow's figure for the
power goal.

.. include:: datasheet_figures.rst

Linearity split
---------------

The model bench fits one model to each mismatch sample, as the fit bench
does: the current and
output conductance of each group from that group alone at two CORE voltages,
the pad leakage from code 0 at three PAD voltages, and C_PAD and C_CORE
from an AC run at code 128. Each term of the model can be switched off. The
split table at tt above gives INL / DNL (LSB) of the transistors, of the
whole model, and of the model with one term alone, for the five samples of
the model rows at tt. The table below does the same at the corner and sample
of the worst dnl row and of the worst inl row of the same run, from ``make
worst-split`` (``signoff sim signoff/jundac.toml model --corner ss
--samples 16``, samples 1 to 16 at ss, which holds both).

.. include:: datasheet_split.rst

The transistor columns equal the linearity bench's dnl and inl of the same
corner and sample, because the model bench sweeps the same instance with the
same mismatch draw.

Unit mismatch sets almost all of the INL and DNL. Output resistance adds a
few ten-thousandths of an LSB, because each cascoded unit looks like tens
of gigaohms, and pad leakage less. The pad capacitance is a linear load, so
it moves settling and not the settled codes, and it has no column. With
C_PAD and C_CORE the model settles a full-scale step with a time constant of
1 kohm times the load, C_PAD and C_CORE together, 13.1 ns from the figures
above.

The spectrum bench clocks the model fitted at each corner at 1 MS/s with a
coherent tone (103 cycles in 1024 samples, 100.586 kHz), takes the codes
through the decoder's reference function onto SEL, loads the pad with
1 kohm in parallel with 10 pF, and takes the spectrum of the samples half a
period after each code change. The same codes taken as ideal levels read
62.91 dBc with the largest spur at 40.04 kHz (tests/test_spectrum.py), the
figure and spur of the model at every corner, so the sfdr row is set by
quantisation.

Zero-code current
-----------------

The zero_code row holds the current into the load at code 0 after reset, at
3.6 V and 85 C. The zero-code table gives it beside the pad network's own two
terms from the same leakage runs, read in the bus segments that feed only the
pad network. The source term flows from AVDD_CL into AVDD_PD, and the pad
network's PMOS diodes pass it into PAD and CORE. The sink term flows from
AVSS_PD into AVSS, and its NMOS diodes draw it from PAD and CORE. Each is
positive in the direction named. The current into the load is the source
term less the sink term, plus the off current of the cascode switches on
CORE.

At code 0 PAD sits less than 31 uV above AVSS (the load current through
1 kohm), so the NMOS diodes see almost no voltage while the PMOS diodes hold
off the whole of AVDD. In ``signoff sim signoff/jundac.toml leakage`` at tt,
ss and ff (extracted blocks) the sink term was at most 0.012 % of the source
term, and the source term was 82 to 94 % of the current into the load.

Power-down
----------

EN low forces every switch line low without a clock edge and turns the bias
off: the IREF pin is cut from the mirror and shunted to AVSS, so a
reference sink that stays connected draws from AVSS, and VBP is pulled to
AVDD. With DVDD absent a shared detector does the same whatever EN is.
doc/powerdown.rst describes the circuit and the wake-up arithmetic.

The powerdown bench loads code 255 and lets EN fall at 5 us and rise at
22 us, or lets DVDD fall to 0 at 5 us with EN high. The rows standby_ua and
powerdown_pad_ua take the supplies and PAD from 13 to 17 us after the edge
at 3.6 V and 85 C, and wakeup_us, wakeup_peak, powerdown_entry_us and
powerdown_entry_peak come from the EN edges at each corner's own supply and
temperature. The standby table gives each term that the bench can tell
apart, with the IREF pin's voltage. The logic draws no current in d_cosim,
so its leakage is the flow's figure in the other figures table (the larger
of the slow corner at 125 C and the fast corner), to be added to the DVDD
column. The sequencing_powerdown_pad row repeats the sequencing run with EN
low throughout.

Pad protection
--------------

A positive discharge from PAD to AVSS with the chip unpowered flows through
the primary diode into AVDD and through the RC-triggered clamp to AVSS.
The hbm bench zaps PAD from 100 pF through 1.5 kohm with two testers inside
the JEDEC JS-001 window, one at the middle of the window (5.76 ns rise) and
one at its fast edge (2.06 ns), at -40 C and 85 C of every corner. The
discharge table above gives the AVDD, PAD and CORE peaks of every run. The
rows judge AVDD only. PAD and CORE stand across the diodes' and the
switches' oxides, so they are given here for the pad's users.

AVDD carries the top level's decoupling capacitor (cap_cmim, 80 um by
80 um), 9.6 pF at typical, 8.6 pF at bcs and 10.6 pF at wcs from the kit's
model, plus the junctions and gates of every block on AVDD
(doc/esd.rst). The extraction holds no n-well junction, so C_AVDD in
silicon is somewhat larger than in these runs, which lowers the first
nanosecond's AVDD rise.

The matrix bench stresses the pins as JEDEC JS-001 does: PAD positive and
negative to AVSS and to AVDD, and AVDD positive and negative to AVSS, each
with the fast-edge tester at 2 kV, -40 C and 85 C of every corner. The pin
matrix table gives, for each stress, the largest magnitude over every corner
and temperature of AVDD - AVSS at the core, of CORE against AVSS, AVDD and
the switch gates, and PAD against both pins with its sign. Each PAD column
names the gate oxide that it stands across, from drain to gate of the
primary diode whose gate sits on that pin (doc/esd.rst). Project rows hold
the four core figures under 5.0 V. The same stresses at 4 kV are run outside
CI by ``make crossings`` (doc/crossings.rst), where every core figure stays
under 5.0 V too: at worst CORE - AVDD 4.60 V under PAD negative to AVDD,
with ss transistors against bcs passives at 85 C.

.. image:: plots/tlp.png

Each ESD block alone meets a transmission-line-pulse row in its own sign-off
run: PAD - AVDD of the pad network at most 3.0 V and AVDD - AVSS of the
clamp at most 4.0 V at 1.33 A, the 2 kV peak current, with 100 ns pulses
and 2 ns edges. The TLP table above gives every point of those runs.

The discharge figures come from compact models without snapback or
self-heating. doc/esd.rst describes the clamp, the drawn blocks, the buses
and the testers.

Power and logic
---------------

The power row holds the transistor-level DAC at full scale with the clock
running (AVDD and the level shifters' DVDD side). The logic runs in d_cosim
and draws no supply current there, so its power comes from the flow's own
report of the routed logic at 50 MHz, with a new random code every cycle,
at the larger of the slow and fast corners. The goal ``total_power_mw`` of
the sign-off run bounds the sum by 8 mW. The other figures table gives each
term.

The register and decoder (44 cells of sg13g2_stdcell) go through the kit's
stock OpenROAD flow with a 20 ns clock and the slow and fast corners. The
flow bench times the final database at each corner alone with a 5 % derate,
counts routing DRC and antenna violations after detailed routing, and runs
the self-checking testbench on the routed netlist in Icarus with the kit's
cell models.

Plots
-----

``make plots`` makes each plot from its own runs under build/plots, outside
CI, and each plot names its run.

.. image:: plots/linearity.png

INL and DNL against code at ss, mismatch sample 2, the worst sample of the
dnl row (linearity bench, extracted blocks).

.. image:: plots/settling.png

Full-scale step, rising and falling, at the corner with the slowest
settling (settling bench, extracted blocks).

.. image:: plots/powerdown.png

PAD current as EN falls and rises with code 255 loaded, at ff, the corner
with the slowest wake-up (powerdown bench, extracted blocks).

.. image:: plots/hbm.png

AVDD, PAD and CORE over the 4 kV discharge at ss, 85 C, with the tester that
gave the higher AVDD peak (hbm bench, extracted blocks).

.. image:: plots/spectrum.png

Spectrum of the model fitted at tt without mismatch (spectrum bench).

.. image:: plots/unit_array.png

The drawn unit array (layout/unit_array.py).

.. image:: plots/pad_network.png

The drawn pad network (layout/pad_network.py): the primary NMOS below, the
primary PMOS in its n-well above, the secondaries and the rppd at the top.

.. image:: plots/esd_clamp.png

The drawn clamp (layout/esd_clamp.py): the clamp NMOS in eight rows below,
the inverters above it, and the capacitors and resistors at the top.

.. image:: plots/jundac.png

The floorplan with its TopMetal buses (layout/jundac.py).

Not covered
-----------

CDM, the DVDD domain's own clamps and the network between AVSS and DVSS are
outside this macro. The discharge figures come from compact models without
snapback or self-heating. ngspice's devices make no noise in a transient, and
no noise figure is given. The Verilog-A model follows EN and DVDD in its
static output, but its wake-up is not fitted: it returns to full scale with
its switch states, not with the bias's 2 us.

Power-down mode
===============

EN (DVDD domain, active high) powers the DAC down. The logic gates every
switch line with EN after the register, so EN low forces SEL[11:0] low at
once while the register keeps its code, and a thirteenth line that follows
EN drives a thirteenth level shifter. Its outputs PD (high in power-down)
and PDB (low in power-down) turn the bias off. When EN rises, the lines show
the register's code again without a clock edge.

.. list-table::
   :header-rows: 1

   * - Device
     - Block
     - In power-down
   * - Switch lines SEL[11:0]
     - jundac_logic
     - low, every group steered to AVSS
   * - IREF series switch (PMOS, 4 um by 0.45 um, well on the gate node)
     - bias_mirror
     - open, so the pin is cut from the mirror's gate node
   * - IREF shunt (NMOS, 2 um by 0.45 um)
     - bias_mirror
     - on, the bench's sink draws from AVSS through it
   * - Gate node and VBP pull-ups (PMOS)
     - bias_mirror
     - on, reference, array and cascode bias branch off
   * - DVDD-absent detector (PMOS 0.3 um by 100 um against an NMOS gated by DVDD)
     - dvdd_detector
     - NOFF rises to AVDD while DVDD is missing

The filter rppd joins the gate node to VBP. Both ends are at AVDD in
power-down and the pin is cut from them, so no current flows from the
pull-ups into the shunt through the filter. The series switch carries only
the pin's current, so it does not enter the filter's time constant
(bias_filter_tau, 279 ns at tt, as before the switch).

VBC is not pulled up. It rests on its diode load near AVDD - 0.5 V, which
keeps every cascode off while VBP keeps every unit off, and the cascodes come
back with the units (doc/failures/powerdown_wakeup_overshoot.rst).

With DVDD absent every shifter's pull-downs are off and its latch would keep
whatever state it held. The shared detector then raises NOFF, and each
shifter's hold transistor sets its latch to steer-to-AVSS. The thirteenth
shifter is held the same way, which gives PD high, so the bias is powered
down too. With DVDD up the detector's pull-up is its only static current.
The thirteen shifters share one detector, because a keeper in each shifter
would draw about 0.8 uA each while DVDD is up.

Standby current
---------------

The powerdown bench loads code 255, lets EN fall (or DVDD fall to 0 with EN
high), and takes both supply currents as the mean of 18 to 22 us, 13 us
after the edge, with the IREF sink still connected. It prints each term it
can tell apart: the detector's pull-up, the clamp NMOS's channel, the pad
network's supply bus, the shifters' PMOS and the bias branches' PMOS. The
rest is junction leakage, the array and the switches. The datasheet's
standby table gives every term at 3.6 V and 85 C. The logic's leakage from
the flow's power report is added there, because d_cosim draws no supply
current.

Wake-up
-------

While powered down VBP sits at AVDD. VBP carries the 255 unit gates (about
23 pF) and the filter capacitor (about 2 pF), and when EN rises only the
IREF sink moves that charge. Until VBP is about a threshold below AVDD the
reference conducts nothing, so the sink discharges 25 pF by about 0.6 V at
31.37 uA in about 0.5 us. The line then settles with the filter's time
constant, 0.26 to 0.30 us over the corners, and 0.5 LSB out of full scale
is ln(510), about 6.2 time constants, or 1.6 to 1.9 us. The sum is about
2.1 to 2.4 us against the 3 us row. The cascode bias follows VBP through
its two-unit copy and adds little, because VBC starts near its own
operating point.

The row wakeup_us takes the time from EN rising to the last time the PAD
current is 0.5 LSB away from its value 3 to 4 us after the edge, and
wakeup_peak holds the largest PAD current after the edge within half an
LSB of full scale.

The wake-up figures hold for a reference sink with no capacitance on IREF, as in
the powerdown bench. In power-down the shunt holds the pin, and the sink's
capacitance with it, at AVSS. When EN rises the series switch shares that
charge with the gate node at AVDD and pulls VBP far below its operating
point, so every unit turns hard on until the reference has charged the pin
back up. With 15 pF on the pin the PAD current overshoots full scale and
wakeup_peak fails, and with 25 pF or more wakeup_us fails as well. These
sinks were simulated outside the benches, on the whole DAC with extracted
blocks, and no row covers them.

Entry
-----

EN falling drops every switch line at the same time as PD rises, so the
array current is steered to AVSS within the shifters' delay and the PAD
current decays with the load's 10 ns time constant. The row
powerdown_entry_us takes the time to 0.5 LSB, and powerdown_entry_peak holds
the largest PAD current in the 2 us after the edge to full scale plus half
an LSB.

Figures of the run
------------------

From the whole run of ``signoff run signoff/jundac.toml`` on commit 0476785
(extracted unit array, pad network and clamp, the bias mirror, switches,
shifters and detector from their schematics), which ended SIGNOFF PASS:

- ``standby_ua``: 0.358 uA at tt, 0.295 uA at ss and 0.603 uA at ff with
  EN low; 0.035, 0.013 and 0.126 uA with DVDD at 0. With EN low the
  detector's pull-up takes 0.28 to 0.32 uA of it, and at ff DVDD adds
  0.155 uA.
- ``powerdown_pad_ua``: 0.030 uA at ff, 0.008 uA at tt; the IREF pin sits
  at -24 to -28 mV against AVSS.
- ``wakeup_us``: 1.80 to 1.92 us over the corners (1.85 us at tt), inside
  the 2.1 to 2.4 us estimate above (which part of the estimate is
  pessimistic was not separated in the waveforms); ``wakeup_peak``
  1.00000.
- ``powerdown_entry_us``: 0.093 to 0.094 us; ``powerdown_entry_peak`` at
  most 1.0012 of full scale (ff).
- ``sequencing_powerdown_pad``: at most 0.114 uA (ff), the same figure to
  five digits as the run with EN high (``sequencing_pad``).
- ``model_powerdown`` and ``model_dvdd_off``: the model and the
  transistors give the same 0.367 nA into the pad to within 33 fA at tt
  over 5 samples.

The powerdown bench's 9 runs took 314 s summed in that run. Removing the
twelve shifters' own keepers took 8.7 uA off the AVDD current at full scale
(power row 3.459 mW against 3.487 mW before the power-down mode).

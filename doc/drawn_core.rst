The drawn core
==============

The bias mirror, the cascode switches and the level shifters with the
DVDD-absent detector are drawn by ``layout/bias_mirror.py``,
``layout/cascode_switches.py`` and ``layout/level_shifter.py``. Each is
signed off on its own in its configuration (DRC, LVS and rows on the block
alone), and every DAC bench simulates Magic's netlist of each with identical
parallel fingers merged (``make extract``). With the unit array, the pad
network and the clamp, all six blocks of the DAC are now simulated from
their layouts. The wires between the blocks are drawn with the macro.

Design changes met on the way
-----------------------------

- The VBC diode of the bias mirror is 3.6 um wide in place of 5.6 um. The
  replica row showed only 0.060 V above V_DSsat at ss, 3.0 V, -40 C
  (doc/failures/bias_mirror_headroom.rst). The margin is now 0.161 V.
- The switch rows take their contacts and Metal2 at the bus end of each
  strip, because the first drawing coupled 109 fF from the C nodes to CORE
  and the bias's wake-up put 0.68 uA on the pad at ss
  (doc/failures/cascode_switches_core_coupling.rst).
- The linearity and model benches load each SEL pin with 10 fF
  (doc/failures/linearity_sel_node.rst).

Figures against the schematic core
----------------------------------

The "before" column is the whole run of commit 0476785, with the bias
mirror, the switches and the shifters as schematics with estimated wire
loads. The "after" column is the whole run of commit b03303b, on six
extracted blocks. Both are ``make signoff`` on 8 cores.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
     - Cause
   * - dnl (worst of 60)
     - 0.078 LSB
     - 0.091 LSB
     - new mismatch draws, see below
   * - inl (worst of 60)
     - 0.083 LSB
     - 0.090 LSB
     - new mismatch draws
   * - settling (ss)
     - 94.6 ns
     - 91.8 ns
     - less capacitance on CORE (155 fF extracted against the 300 fF
       estimate) and on the C nodes
   * - power (tt)
     - 3.4587 mW
     - 3.4577 mW
     - within noise
   * - wakeup_us (worst)
     - 1.92 us
     - 2.22 us
     - bias mirror and switch extraction, see below
   * - matrix_core_avss (ss, 85 C)
     - 3.37 V
     - 3.49 V
     - CORE lost its 300 fF wire load, so a discharge moves it further
   * - matrix_core_gate (ss, 85 C)
     - 3.00 V
     - 3.04 V
     - the same
   * - model_powerdown
     - 0.03 pA
     - 31 pA
     - model against transistors with EN low, well under the 0.1 uA row

The merged extractions hold fewer device instances than the schematics
(the bias reference is one m=8 instance), so the fixed seeds give every
device of the array other draws than before. Over the 60 linearity runs the
per-sample DNL of the two runs correlates at -0.39 and the INL at 0.01, and
the mean DNL and INL rose by 0.008 and 0.007 LSB, which is within the
spread of 20-sample batches that share their seeds across corners.

The wake-up at ss, 3.6 V, 85 C was separated in single runs of the
powerdown bench on the run folder of b03303b, one block at a time put back:
2.32 us as run, 2.29 us with the old 5.6 um VBC diode, 2.14 us with the
switches as schematic (with or without their old wire loads), and 1.93 us
with the switches and the old bias schematic with its 200 fF on VBC and
20 fF on SREF. So about 0.18 us comes with the switch extraction and
0.21 us with the bias mirror's old wire loads gone; the row's 3 us holds.

The crossings (doc/crossings.rst, the 4 kV pin matrix among them) and the
datasheet's plots were not run again on the drawn core. They stand as the
records of commit 0476785.

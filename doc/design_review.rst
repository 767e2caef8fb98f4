Design review
=============

The architecture was reviewed before design work against the specification
and the locked limits. Each finding below is kept with the run that covers it.
"Exists" says whether that test or run is in the project now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - HBM at ff, 85 C with bcs passives: the detector RC shrinks to 0.59 of
       typical, the clamp releases while the tester still holds about 119 V,
       and AVDD rises late in the pulse.
     - serious
     - The clamp holds until the tester is below 5.8 V (0.85 us at 2 kV,
       0.95 us at 4 kV) at bcs and 85 C. RC 1.0 to 1.5 us at typical, first
       inverter tripping at 0.75 AVDD or higher.
     - ``hbm`` bench, 3 us record, AVDD peak over the whole record and its
       time, every corner at -40 C and 85 C. The ss-against-bcs crossing of
       ``make crossings``.
     - hbm: yes. crossings: no
   * - 2
     - A planted fault that removes one unit from the drawn array never
       reaches the model once the array is extracted, so the fault check
       catches nothing.
     - serious
     - The model-moving fault is planted in a block that stays schematic:
       the bias reference with 7 units in place of 8.
     - ``[[fault]]`` on the model's full-scale current at tt.
     - no (model not built)
   * - 3
     - At ss with AVDD 3.6 V and DVDD 1.08 V the shifter's PMOS pull-ups are
       35 % stronger than at 3.0 V, a shifter sized at 3.0 V does not flip,
       and a stuck unary line puts 125 uA on the pad at code 0.
     - major
     - Pull-down margin of 1.5 or more at ss, AVDD 3.6 V, DVDD 1.08 V, at
       -40 C and 85 C (8 um pull-downs against 0.5/1 um pull-ups).
     - ``level_shifter`` bench at that crossing, printing both edge delays.
       ``function`` and ``leakage`` at the same crossing.
     - level_shifter: yes. Crossing runs of function and leakage: no
   * - 4
     - The tester delivers 46 pC by 0.6 ns. A third inverter sized for a 2 ns
       gate edge lets AVDD pass 5 V before the clamp conducts.
     - major
     - Charge budget: the clamp carries the tester current before the
       delivered charge reaches 4 V times C_AVDD. C_AVDD is stated in the
       datasheet.
     - ``hbm`` prints AVDD at 0.5 and 1 ns and ``clamp_catch_ns``, at 2 and
       4 kV.
     - yes
   * - 5
     - The hbm rows bound AVDD from above only, so a bench that zaps volts in
       place of kilovolts, a relay that never closes or a short record
       passes.
     - major
     - Project rows on the tester: 0.60 to 0.74 A per kV into a short, 2 to
       10 ns rise, 130 to 170 ns decay, charge into PAD at least 90 % of
       100 pF times V, record at least 3 us. The post script fails when the
       record holds no discharge of the stated voltage.
     - Project rows ``hbm_tester_*``, ``hbm_charge`` and ``hbm_record``.
       pytest cases with a 2 V trace, a relay that never closes and a trace
       cut at 0.5 us.
     - yes
   * - 6
     - The PSP junction model grows linearly above IMAX, so an unsplit pad
       diode gives PAD and CORE voltages that depend on how it is split.
     - major
     - Every pad diode is split with ``m`` on the kit device so that each
       copy stays below IMAX at the peak.
     - ``hbm`` prints PAD - AVDD and the R_s current. A run with the copy
       count doubled changes them by less than 10 %.
     - hbm: yes. Doubled-count run: recorded in doc/esd.rst, not part of CI
   * - 7
     - Plain inverter drivers let SW and SWB cross high, so both switches of
       a pair are off and a 32-unit cascode drain collapses at the major
       carries.
     - minor
     - Skewed drivers (strong pull-down, weak pull-up), so both gates are
       below AVDD/2 during every transition.
     - ``level_shifter`` prints ``gates_high_ns``, the time both gates spend
       above AVDD/2.
     - yes
   * - 8
     - At 16 um2 and gm/ID 5 the unit mismatch is 0.58 %, above the 0.5 %
       target, and the worst of 20 samples sits near 3.5 sigma.
     - minor
     - Unit W*L of 27.3 um2 and gm/ID 4.5 at ss, -40 C. Budgets restated as
       the worst of 20 samples.
     - ``dnl`` and ``inl`` rows at 20 samples.
     - yes (schematic)
   * - 9
     - With AVDD up and DVDD at 0 both shifter pull-downs are off and each
       latch keeps its power-up state, so the pad can carry up to 1 mA.
     - minor
     - A keeper NMOS on node B, gated by node A, brings every latch up in the
       steer-to-AVSS state.
     - ``sequencing`` bench: AVDD ramped over 100 us with DVDD at 0, then
       DVDD with RST_N low, at ss, -40 C and ff, 85 C.
     - no
   * - 10
     - A 16 x 16 grid has its centre between four positions, so the LSB unit
       and the spare cannot be point-symmetric.
     - minor
     - LSB and spare at mirror positions next to the centre.
     - Layout script printing each group's centroid offset. LVS of
       ``unit_array``.
     - no (layout not drawn)
   * - 11
     - The logic runs in d_cosim and draws no supply current, so the power
       row leaves it out.
     - minor
     - The logic's power comes from the flow's power report, printed as its
       own term.
     - ``power`` prints AVDD and DVDD terms. The logic term waits for the
       flow bench.
     - partly

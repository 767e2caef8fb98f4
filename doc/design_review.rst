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
     - yes
   * - 2
     - A planted fault that removes one unit from the drawn array never
       reaches the model once the array is extracted, so the fault check
       catches nothing.
     - serious
     - The model-moving fault is planted in a block that stays schematic:
       the bias reference with 7 units in place of 8.
     - ``[[fault]]`` bias_reference on the row ``model_fullscale`` (the
       model's full-scale current at tt, 5 samples).
     - yes
   * - 3
     - At ss with AVDD 3.6 V and DVDD 1.08 V the shifter's PMOS pull-ups are
       35 % stronger than at 3.0 V, a shifter sized at 3.0 V does not flip,
       and a stuck unary line puts 125 uA on the pad at code 0.
     - major
     - Pull-down margin of 1.5 or more at ss, AVDD 3.6 V, DVDD 1.08 V, at
       -40 C and 85 C (8 um pull-downs against 0.5/1 um pull-ups).
     - ``level_shifter`` bench at that crossing, printing both edge delays
       and the pull-down over pull-up current at the start of a flip (row
       ``shifter_pulldown_margin``, at least 1.5). ``function`` and
       ``leakage`` at the same crossing in ``make crossings``.
     - yes
   * - 4
     - The tester delivers 46 pC by 0.6 ns. A third inverter sized for a 2 ns
       gate edge lets AVDD pass 5 V before the clamp conducts.
     - major
     - Charge budget: the clamp carries the tester current before the
       delivered charge reaches 4 V times C_AVDD. C_AVDD is stated in the
       datasheet.
     - ``hbm`` prints AVDD at 0.5 and 1 ns and ``clamp_catch_ns``, at 2 and
       4 kV. C_AVDD in the datasheet.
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
     - yes (extracted array)
   * - 9
     - With AVDD up and DVDD at 0 both shifter pull-downs are off and each
       latch keeps its power-up state, so the pad can carry up to 1 mA.
     - minor
     - A keeper NMOS on node B, gated by node A, brings every latch up in the
       steer-to-AVSS state.
     - ``sequencing`` bench: AVDD ramped over 100 us with DVDD at 0, then
       DVDD with RST_N low, at ss, -40 C and ff, 85 C.
     - yes
   * - 10
     - A 16 x 16 grid has its centre between four positions, so the LSB unit
       and the spare cannot be point-symmetric.
     - minor
     - LSB and spare at mirror positions next to the centre.
     - Layout script printing each group's centroid offset. LVS of
       ``unit_array``.
     - yes
   * - 11
     - The logic runs in d_cosim and draws no supply current, so the power
       row leaves it out.
     - minor
     - The logic's power comes from the flow's power report, printed as its
       own term.
     - ``power`` prints AVDD and DVDD terms, and the ``flow`` bench prints
       ``logic_power_uw`` (78 uW, about 13 times the 6 uW first estimated,
       mostly flip-flop internal power). A goal bounds the sum.
     - yes

First cut and second half of the plan
-------------------------------------

The first cut was reviewed as a netlist and from its waveforms after a
clean-clone sign-off run, and the plan's layout, model, flow and datasheet
sections were reviewed before that work began. Findings 17 to 20 concern the
model, the flow and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 12
     - The AVDD peak is set in the first nanosecond, so it grows as the
       tester's rise shortens. A tester at the fast edge of the JS-001 window
       raised the 2 kV peak by about 0.7 V, and the 4 kV peak to 4.84 V with
       ss transistors against bcs passives at 85 C.
     - major
     - The hbm bench zaps with a second tester at the fast edge and judges
       the worse AVDD peak of the two.
     - ``hbm`` at every corner and both temperatures. ``make crossings`` at
       ss against bcs, 85 C.
     - yes
   * - 13
     - The first inverter's trip point below 0.75 AVDD at -40 C is a design
       target. What it stands for is the hold through the tail.
     - minor
     - The hbm bench prints the late AVDD peak (after 0.5 us) and the time
       at which the clamp current falls below the tester current.
     - ``hbm``. doc/esd.rst.
     - yes
   * - 14
     - Linearity takes most of the sign-off CPU time, and a machine with
       2 cores must still finish CI within 120 minutes.
     - major
     - CPU time by bench is recorded with each clean-clone run and the whole
       run is kept under 150 CPU-minutes. The linearity run's own 30 s budget
       stays open.
     - CPU table in the README, from the whole run behind the datasheet
       (52 minutes on 8 cores with the model, spectrum and flow benches),
       and about 130 CPU-minutes estimated for 2 cores from linearity and
       model runs timed two at once.
     - yes
   * - 15
     - ``make setup`` called pip on python3, which a distribution's own
       Python refuses (PEP 668).
     - minor
     - The measurement code runs in a virtual environment under build/.
     - ``make setup`` in a clone with PATH=/usr/local/bin:/usr/bin:/bin and
       an empty HOME, then pytest from that environment (run by hand, not
       part of CI).
     - yes
   * - 16
     - The specification bounds AVDD only, while PAD and CORE rise higher
       across the diodes' and switches' oxides.
     - minor
     - PAD and CORE peaks are printed beside the discharge rows and stated
       in the datasheet.
     - ``hbm`` prints ``pad_peak_v`` and ``core_peak_v``. The datasheet's
       discharge table, generated from the sign-off run.
     - yes
   * - 17
     - The locked model row passes for a model with ideal weights, because
       the transistors' INL is under 0.1 LSB.
     - major
     - Rows at tt over 5 samples hold the model's INL and DNL error against
       the transistors at 0.02 LSB or less. A planted fault in the fit must
       fail the DNL one.
     - Rows ``model_inl_agreement`` and ``model_dnl_agreement`` of the
       ``model`` bench, and the ``[[fault]]`` model_fit on the DNL row.
     - yes
   * - 18
     - Mismatch is drawn per instance in netlist order, so a
       characterisation deck beside the DAC is another sample than the
       sweep.
     - major
     - All transistor work of the model bench is one deck on one instance.
       The datasheet split is also given at the corner and sample of the
       worst dnl and inl.
     - ``model`` bench (its transistor sweep equals the linearity bench's
       at the same sample). The datasheet's split at tt from the sign-off
       run, and at the worst samples from ``make worst-split``.
     - yes
   * - 19
     - Benches share no results, so the power bench cannot add the flow's
       logic power in the same run.
     - major
     - A goal bounds the power bench's total plus the flow's logic term, or
       the flow is built before the sign-off run.
     - Goals check of the sign-off run: ``total_power_mw`` bounds the rows
       ``power`` and ``logic_power`` (the flow bench's figure) together,
       because a goal can name only row figures.
     - yes
   * - 20
     - Capacitances taken from capacitor lines miss the pad diodes' junction
       capacitance of about 2 pF.
     - minor
     - C_PAD and C_CORE come from an AC run of the same instance. The
       datasheet says that the capacitance term moves settling only.
     - ``model`` bench prints ``c_pad_pf`` and ``c_core_pf``. Datasheet.
     - yes
   * - 21
     - A fast tester aimed at 2.1 to 2.5 ns reads 0.1 to 0.3 V under one at
       2.0 ns, which the JS-001 window allows.
     - minor
     - The fast tester is aimed at 2.0 to 2.1 ns, with a time step that
       resolves 0.02 ns on its edge.
     - hbm tester rows, which hold both testers.
     - yes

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
       fitted model's full-scale current on the ``fit`` bench, tt,
       5 samples).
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
       ``model`` bench. The ``[[fault]]`` model_fit fails
       ``model_group_error`` of the ``fit`` bench (finding 42), and on the
       model bench it still fails the DNL row (0.040 and 0.083 LSB at tt,
       samples 1 and 2, a run outside CI).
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
   * - 22
     - Power-down with EN low and DVDD up, 3.6 V, 85 C: each shifter's
       DVDD-absent keeper draws about 0.8 uA while DVDD is up, 10 to 13 uA
       for 13 shifters, so a 0.1 uA standby row cannot hold.
     - serious
     - One DVDD-absent detector shared by every shifter. Standby row at most
       1.5 uA, with its terms listed.
     - Row ``standby_ua`` of the ``powerdown`` bench at 3.6 V, 85 C, every
       corner, with EN low and with DVDD at 0. The bench prints the
       detector's, the clamp's, the pad network's, the shifters' and the
       bias's terms, and the datasheet lists them (doc/powerdown.rst).
     - yes
   * - 23
     - EN low while the bench still sinks 31.37 uA from IREF: AVDD feeds the
       sink through the pull-up that turns VBP off, or IREF is pulled below
       AVSS.
     - serious
     - EN low also shunts IREF to AVSS through an NMOS. The standby row counts
       AVDD and DVDD, and the bench prints the IREF pin voltage.
     - ``powerdown`` bench, which keeps the sink connected and prints the
       IREF pin voltage (a few tens of mV below AVSS). The planted fault
       iref_switch must fail ``standby_ua``.
     - yes
   * - 24
     - Wake-up: only the 31.37 uA sink moves the charge on VBP (255 gates and
       the filter), then the line settles with its time constant, about
       1.7 us to 0.5 LSB. A 1 us row fails at every corner.
     - serious
     - Wake-up row at most 3 us, with this arithmetic in the design notes.
     - Rows ``wakeup_us`` and ``wakeup_peak`` of the ``powerdown`` bench,
       EN rising at full scale, every corner. The arithmetic is in
       doc/powerdown.rst, and the time constant itself is the recorded row
       ``bias_filter_tau``.
     - yes
   * - 25
     - A transient staircase costs about 2 s a code on this circuit, and the
       pin matrix adds about 60 fast-tester transients to the run.
     - serious
     - Any new sweep is timed on 32 codes against the DC sweep before it is
       adopted. The whole ``.ci/run`` at most 35 minutes on 8 cores and
       under 100 on 2.
     - ``doc/failures/linearity_sweep.rst`` holds the 32-code timings and the
       agreement runs. README CPU table of the clean-clone run.
     - yes
   * - 26
     - Once the pad network is drawn, each drawn finger is one device and the
       junction model's IMAX applies per device, so fewer, wider fingers add
       several hundred mV to PAD.
     - major
     - The drawn diodes keep the schematic's copy counts at its widths. Both
       ESD blocks are signed off on Magic's netlist with identical parallel
       fingers merged into one instance with m (``tools/merge_fingers.py``).
     - ``tlp_pad`` and ``tlp_clamp`` rows on the merged extractions, against
       the schematic and, at tt, the unmerged extraction (doc/esd.rst). Every
       DAC bench simulates the merged extractions.
     - yes
   * - 27
     - Plain resistors for the buses are ideal elements, which LVS refuses,
       and a capacitance-only extraction of a drawn top would merge the
       supply pieces, so the bus drop would vanish from the benches.
     - major
     - Buses are the kit's Rparasitic at the printed typical values in
       cells/jundac.spice. The drawn top will keep pad-side and clamp-side
       supply pieces as separate ports.
     - Bus table of ``make floorplan``. hbm at ss, 85 C with and without the
       buses (doc/esd.rst). The drawn top belongs to the macro assembly.
     - partly
   * - 28
     - The plan quoted the kit's high-corner TopMetal sheet resistances as
       typical.
     - minor
     - The floorplan script prints typical and high values, and the budgets
       are checked at the high corner.
     - ``make floorplan``
     - yes
   * - 29
     - Linearity on 16 mismatch samples of a seed that sign-off never draws.
     - none
     - None needed, since the figures stay within the locked rows.
     - The review's own run (worst DNL 0.099 LSB, INL 0.077 LSB at ss).
     - no
   * - 30
     - JS-001 pin matrix at 2 kV: PAD- to AVDD put 4.59 V between CORE and a
       switch gate, the clamp's voltage plus the secondary NMOS diode's drop.
     - major
     - Rows of the project's own for all six stresses at 2 kV, 4 kV as
       stretch rows run by ``make crossings``. The secondary NMOS grew from 100 to 400 um, which brought
       that stress to 4.02 V at ss, 85 C. The clamp then doubled to
       8000 um for the 4 kV rows, which all meet (at worst CORE - AVDD
       4.60 V, ss transistors against bcs passives, 85 C), and the 2 kV
       figure fell to 3.76 V.
     - ``matrix`` bench rows ``matrix_*`` at every corner, -40 C and 85 C,
       and the 4 kV rows in doc/crossings.rst.
     - yes
   * - 31
     - The bias filter's comment gave 10 kohm for an rppd of 10 squares,
       about 2.6 kohm.
     - minor
     - Comment corrected, size kept. The filter's time constant comes from a
       run.
     - ``bias_filter`` bench, recorded row ``bias_filter_tau``.
     - yes
   * - 32
     - The clamp releases in steps late in the discharge.
     - minor
     - doc/esd.rst describes the release at each stress of the matrix.
     - ``matrix`` prints the late peak of AVDD - AVSS at the core and its
       time. doc/esd.rst.
     - yes
   * - 33
     - AVDD- to AVSS runs through the clamp NMOS's drain junction at about
       three times IMAX per schematic copy.
     - minor
     - The drawn clamp has 1600 fingers, four times the schematic's
       copies, so each carries under IMAX at 2 kV.
     - ``matrix`` stress 6 on the merged extraction of the clamp.
     - yes
   * - 34
     - The clean-clone run took 61 minutes on 8 cores, most of it in the 60
       linearity sweeps.
     - major
     - Finding 25's budget.
     - README CPU table.
     - yes
   * - 35
     - With DVDD at 0 the model's switch states sit at one half, so it draws
       half scale where the transistors steer every group to AVSS.
     - minor
     - The model follows EN and DVDD.
     - ``model`` bench cases with EN low and with DVDD at 0, each against
       the transistors' PAD current of the same instance: rows
       ``model_powerdown`` and ``model_dvdd_off`` (at most 0.1 uA apart, tt,
       5 samples).
     - yes
   * - 36
     - The flow's slow and fast corners time one extraction, not the kit's
       high and low RC, and the fast-corner hold slack is 0.134 ns.
     - minor
     - The flow bench extracts the final database again for each corner,
       with the kit's max RC rules at the slow corner and its min RC rules at
       the fast one (doc/failures/flow_rc_corners.rst).
     - Row ``flow_slack`` of the ``flow`` bench, whose parser fails a corner
       timed without its own rules.
     - yes

Power-down mode and macro assembly plan
---------------------------------------

The power-down mode and the plan for drawing the whole macro were reviewed
by reading and arithmetic after a clean-clone run of the drawn discharge
path. Findings 38 to 40 concern the macro, which is drawn after the
power-down mode. Findings 38 and 40 are closed by the drawn bias mirror,
cascode switches and level shifters; finding 39 belongs to the macro's
assembly.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 37
     - EN low, 3.6 V, 85 C: the filter rppd joins the IREF node to VBP, so
       VBP pulled to AVDD and IREF shunted to AVSS pass about 1.4 mA. A weak
       pull-up instead leaves the bias branch on.
     - serious
     - A series switch between the IREF pin and the mirror's gate node opens
       in power-down, with the shunt on the pin side and the gate node and
       VBP pulled to AVDD. The switch carries only the pin's current, so it
       is outside the filter's time constant.
     - Rows ``standby_ua`` and ``wakeup_us`` of the ``powerdown`` bench, the
       recorded row ``bias_filter_tau``, and the planted fault iref_switch
       (the switch's gate tied to AVSS), which must fail ``standby_ua``.
     - yes
   * - 38
     - cascode_switches drawn at unit widths is 765 devices, which would
       more than double every DAC bench's device count.
     - serious
     - cascode_switches and level_shifter are signed off on merged
       extractions like the ESD blocks. The unit array stays one device a
       unit.
     - ``make extract`` merges the 765 switch and cascode fingers into 36
       devices, the block is signed off on that netlist
       (``signoff/cascode_switches.toml``), and every DAC bench simulates it.
       The README's CPU table of the clean-clone run gives the DAC benches'
       times on the six extracted blocks.
     - yes
   * - 39
     - The flow could place sel[6] on the analog top's SEL7 pin and sel[7]
       on SEL6 with every row met, because the benches join the lines by
       name.
     - major
     - The macro gets its own analog configuration with LVS of the analog
       top plus the flow's netlist, and one row with the logic as extracted
       transistors.
     - ``signoff run`` of the macro configuration. Belongs to the macro
       work.
     - no
   * - 40
     - A cascode_switches row fed by 32 ideal current sources fixes the
       group current by KCL and cannot fail.
     - major
     - The row feeds the group from 32 kit unit devices on a biased VBP.
     - Row ``cascode_rout`` of ``signoff/cascode_switches.toml`` at ss, fed
       from 32 unit devices on a VBP from a diode-connected reference. The
       planted fault cascode_gate (group 0's cascode gates on CORE) must fail
       it, and reads 1.76 Mohm against 3025 Mohm
       (doc/failures/cascode_switches_triode_fault.rst).
     - yes

CI budget, macro assembly and datasheet statistics
--------------------------------------------------

The six drawn blocks were reviewed as netlists, configurations and failure
notes beside the clean-clone record of e767a97, with the plan for the CI
budget, the assembled macro and the datasheet's statistics. Findings 42 and
43 concern the CI budget and are closed by the runs named below. Findings
41 and 44 to 47 belong to the macro's assembly and the datasheet's margins,
which follow, and are covered there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 41
     - The inter-block wire loads written as the kit's cparasitic into the
       analog top, the schematic that LVS reads, fail the macro's LVS as
       ideal elements.
     - serious
     - The LVS schematic holds no loads. A script writes a copy of the
       analog top with the loads from the macro's extraction for the
       benches, and a test checks that the copy differs only by its
       cparasitic lines.
     - ``signoff run`` of the macro configuration and the copy's test.
       Belongs to the macro work.
     - no
   * - 42
     - The model-fit fault moved to a short bench would still run five
       transistor staircases if only the staircase's agreement rows could
       catch it, and the fault phase lasts as long as its longest fault.
     - major
     - The ``fit`` bench characterises the transistors without the
       staircase and prints the largest difference between each group's
       current in the compiled model and its characterised current.
     - Rows ``model_fullscale`` and ``model_group_error`` (at most
       0.005 LSB) of the ``fit`` bench at tt, 5 samples. The faults
       bias_reference and model_fit aim at them. Fault times in the
       README's CPU table.
     - yes
   * - 43
     - 30 minutes on 8 cores needs the linearity sweep about 1.4 times
       faster, and the run alone on the drawn blocks was never timed.
     - major
     - Profile one run alone first, and judge each speed-up on the largest
       pad-current difference over all 256 codes and on a hold's last
       point being settled.
     - Profile, attempts and agreement tables in
       doc/failures/linearity_sweep.rst; the README's CPU table of the
       clean-clone run.
     - yes
   * - 44
     - Shrinking the primary PMOS diode to the 4 kV IMAX count raises
       PAD - AVDD at 1.33 A past the pad block's 3.0 V row, because its
       width is set by its drain series resistance.
     - major
     - Any shrink is bounded by the TLP row (about 1,150 to 1,500 fingers
       at least), and the NMOS stays.
     - Row ``tlp_pad_1p33a`` and the matrix rows at 2 kV. Belongs to the
       datasheet's margins.
     - no
   * - 45
     - A coupling from VBP to a SW, SWB or SEL line written as a capacitor
       to AVSS loses the neighbour's swing, and about 7 fF from one SW line
       kicks VBP past what the filter recovers in the settling time.
     - major
     - Couplings are written between the two nets, VBP and VBC run with
       AVDD shields, and the settling bench prints VBP's largest
       excursion.
     - ``settling`` on the loaded analog top. Belongs to the macro work.
     - no
   * - 46
     - The plan gave the pad network's 3.9 pF 17 ns of the settling time,
       where 6.23 times 1 kohm times 3.9 pF is 24 ns.
     - minor
     - The plan's settling budget is corrected to 62 + 24 + 5 ns.
     - ``settling`` prints the time (91.8 ns worst). The margin study
       belongs to the datasheet's margins.
     - no
   * - 47
     - One AVSS port for the analog top drops the 0.079 ohm between the
       clamp's return and the pad NMOS's return, so PAD under PAD- to AVDD
       reads 0.10 to 0.21 V optimistic.
     - minor
     - AVSS_PD and AVSS_CL stay ports of the analog top, and only the
       macro's LVS schematic joins them.
     - ``matrix`` bench and the macro's LVS. Belongs to the macro work.
     - no
   * - 48
     - Fast AVDD ramps (1 to 5 us, 1 nH) fire the clamp for tens of
       microseconds, and 15 pF on IREF overshoots the wake-up.
     - major
     - Documents state the 100 us ramp and a sink without pin capacitance.
     - No bench covers either.
     - no

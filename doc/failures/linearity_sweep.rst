Linearity sweep spends its time in gmin stepping
================================================

Symptom
   The first linearity deck (schematic, plain ngspice, one thread) swept the code from 0 to 255 in natural order, one
   DC point a code. At tt it needed 36,844 Newton iterations (144 a code) and
   147 s, five times the bench budget.

Cause
   A step such as 7 to 8 or 31 to 32 flips several level shifter latches at
   once. Newton from the old solution does not converge on a multi-latch jump,
   and ngspice falls back to dynamic gmin stepping, about 300 iterations each
   time. A single flip converges in about 18 iterations. Replacing the
   shifters by ideal switches made it worse (29 gmin passes in 41 points), so
   the group node that briefly has no path to CORE or AVSS is part of it.

Fix
   The deck walks the codes so that every step flips exactly one switch line
   (a reflected Gray code on the five binary lines inside each group of 32,
   and one thermometer line between groups), and the post script sorts the
   points by code. KLU is used for the sweep. The run fell to 92 s at tt.

Further attempts
   Each was timed on the first 41 points of the sweep at tt.

   1. The single-line-flip walk above, with KLU: 147 s to about 90 s for the
      whole sweep.
   2. Solver options ``itl2=120``, ``rshunt=1e11``, ``gmin=1e-10`` and
      ``gminsteps=3``: none removed the gmin passes, and ``gminsteps=3``
      traded them for more iterations.
   3. The body of the VBP filter resistor moved from AVSS to AVDD, since its
      internal node was named in several singular-matrix warnings: the
      warnings moved to other nodes and the count of gmin passes stayed at
      five.


Single-line flips still diverge at ss
=====================================

Symptom
   With the extracted unit array, the Gray-walk DC sweep took 309 s and
   119,545 Newton iterations at ss, sample 1, run alone, with 187 gmin passes
   in 255 steps. Two samples at once took 5 min 13 s (``signoff sim
   signoff/jundac.toml linearity --corner ss --samples 2 -j 2``). At ss most
   flips fail, not only those of large groups.

Cause
   Each step starts Newton from the previous solution with only the new line
   voltage changed. The OSDI devices get no predicted terminal voltages, so
   the DC sweep's prediction plays no part. A zero-current probe written in
   Verilog-A, which prints its node voltages at every load, showed the
   iterates of the step from code 7 to code 5 (group 8 off, ss, sample 1):

   ========== ===========================================================
   Iterations What happens
   ========== ===========================================================
   1          the input inverter output goes to 4.5 V on a 1.08 V DVDD
   2          latch node B goes to -10 V
   3          the switch gate SWB8 goes to -61 V
   4 to 9     both switches of group 8 are off in one iterate, and the
              cascode drain C8 jumps to 1.1e4 V
   10 to 100  the shifter is back at its solution by iteration 16, but C8,
              the unit drains S8, CORE and PAD swing between -1.4 kV and
              +700 V and never settle
   ========== ===========================================================

   The kit's PSP103 has no ``$limit``, so no device limits a Newton step.
   S_k is fed by the saturated unit sources and drained only by the cascode.
   Whenever an iterate puts S_k below the cascode's turn-on, the linearized
   cascode carries almost nothing and the next step moves S_k by the unit
   current over that conductance, hundreds of volts. Nodes pushed above AVDD
   are caught by the drain-well junctions near 3.8 V and come back, which is
   why the flip that turns group 7 off converges in 22 iterations. Nodes
   pushed below AVSS are not caught. ngspice runs at least 100 iterations
   before it gives up on a point (it raises ``itl2`` to 100), and dynamic gmin
   stepping restarts from all nodes at zero, so a failed flip costs 400 to
   600 iterations.

Fix
   The lines walk the same codes as a transient. STEP
   (benches/model_lines.spice) holds each step for 1 us and ramps to the next
   in 2 ns. The run uses backward Euler (``maxord=1``) with the
   truncation-error check off (``trtol=1e9``), so the step size follows the
   breakpoints and Newton alone: about 0.2 ns through each flip, where the
   node capacitances keep every Newton step small, then doubling to about
   660 ns. The last point of each hold is the code's operating point, and
   ``linearize`` picks those points at 1 us to 256 us. The circuit, its load
   and the 1 kohm line drivers are unchanged. The model bench's transistor
   run uses the same lines and the same transient.

   ngspice retries a rejected time step from the failed iterate and not from
   the last accepted point, so one failed flip ends the run with "Timestep
   too small". The 2 ns ramp keeps the worst flip step at 20 Newton
   iterations against the limit of 100 (ss, sample 1).

   The first 32 codes at ss, sample 1, each deck run alone on the
   ``run.sp`` header of build/work/linearity/final2_ss, with the machine
   shared with other jobs (load average 2):

   ======================= ====== ================= ===========
   Sweep                   Time   Newton iterations gmin passes
   ======================= ====== ================= ===========
   DC, Gray walk (before)  44.7 s 15,834            21
   transient, 1 us holds   9.7 s  3,029             1 (first point)
   ======================= ====== ================= ===========

   Agreement with the DC sweep. The DC figures come from ``signoff sim
   signoff/jundac.toml linearity --corner C --samples 2 -j 2`` with the DC
   deck, and the transient ran through ngspice on the same ``run.sp`` header
   (extracted array, signoff's corner and seed):

   ======== ========= ========= ========= =========
   Run      DNL, DC   DNL, new  INL, DC   INL, new
   ======== ========= ========= ========= =========
   ss 1     0.023059  0.023070  0.034826  0.034853
   ss 2     0.107510  0.107512  0.066220  0.066233
   tt 1     0.020080  0.020104  0.031349  0.031385
   tt 2     0.096620  0.096634  0.059268  0.059286
   ======== ========= ========= ========= =========

   ``signoff sim signoff/jundac.toml linearity model --corner ss --samples 2
   -j 2`` (build/work/linearity/final2_ss) gave, at ss, sample 2, DNL 0.10753 and INL
   0.066232 from the linearity bench and 0.10751 and 0.066233 from the model
   bench's transistor run (sample 1: 0.023083 and 0.034851 against 0.023067
   and 0.034852). A 500 ns hold was 0.001 LSB off the DC sweep at tt and
   0.0007 LSB off the model bench, because the load current lags the pad's
   current while the pad settles.

A flip that Newton could not follow
   The first whole sign-off run with the transient sweep lost ff, sample 1:
   "Timestep too small" at 40.0014 us, 1.4 ns into the ramp from step 39 to
   step 40, and no figure. The other 59 linearity runs and every model run
   passed. The ramp had only its two end vertices, so the time step grew
   through the ramp, and once one Newton attempt diverged every retry
   started from its iterate. The ramp is now drawn in eight segments of
   0.25 ns. Each vertex is a breakpoint that restarts the step small, and the
   same run then completed (ff, sample 1: DNL 0.0181 LSB, INL 0.0300 LSB). On
   the same run headers as the DC references above, ss sample 1 gave DNL
   0.023113 and INL 0.034852 and ss sample 2 gave 0.107555 and 0.066232,
   within 0.00006 LSB of the DC sweep. The runs took 124 s each with three
   at once.

Earlier attempts at the budget
   Each on the first 32 codes at ss, sample 1, unless stated.

   1. A 10 ns ramp with 500 ns holds: 57 iterations a code against 71 with
      the 2 ns ramp, but a thermometer flip needed more than 100 iterations
      in its 3 ns step, and both ss samples ended with "Timestep too small"
      at steps 96 and 160.
   2. A 4 ns ramp on the whole sweep: 15,577 iterations and 42 s with two at
      once, but the worst flip step took 78 of the 100 iterations.
   3. A 500 ns hold on the whole sweep: 18,104 iterations and 52 s alone,
      but 0.001 LSB of DNL off the DC sweep at tt. A 340 ns hold on the 32
      codes: 2,208 iterations against 2,240 at 500 ns, and 9 nA (0.0023 LSB)
      off the DC sweep.
   4. ``reltol=1e-3`` during the transient: 2,182 iterations against 2,240
      (500 ns holds).
   5. Gear order 2 in place of backward Euler: it rings after each flip and
      needed a 2 us hold for the same agreement.
   6. PULSE sources for the binary lines: ngspice lost the rise-end
      breakpoint where a period wraps, took one step over a whole flip and
      ended on NaN.

   Earlier DC attempts on the same 32 codes: four sub-steps a code on the
   flipping line (20 gmin passes against 22), and DVDD lifted to 2.5 V
   during each flip with the lines scaled to it (19 passes). Sub-steps cannot
   pass the latch's fold, and lifting DVDD leaves both switches of the group
   off, the state that diverges.


Profile on the six extracted blocks
   One run alone at ss, sample 1, with the ramp in eight segments (commit
   60ef919, ngspice's ``rusage all`` added to the run's own deck, nothing else
   running) took 164.9 s. It needed 44,555 transient iterations on 13,014
   time points, or 51 points and 174 iterations a code, at 3.66 ms an
   iteration, of which 3.06 ms is device load, 0.27 ms factoring and 0.07 ms
   solving. The time step of every code follows the same pattern:

   ============================ ======== =========================================
   Part of a code               Points   Steps
   ============================ ======== =========================================
   ramp, eight segments         34       about four a vertex, 0.025 to 0.1 ns
   hold                         17       doubling from 0.02 ns to 474 ns
   ============================ ======== =========================================

   With the staircase frozen (every vertex kept, no line moving) each point
   took exactly two iterations (1,344 on 673 points over 40 codes), so the
   quiet points of a code cost about 100 iterations and the flip about 70
   more. At ss the pad current starts to move 2.0 ns after the ramp starts
   and at ff 1.6 ns, so the latch and the switches turn over the ramp's last
   half and the first steps of the hold. VBP moves by at most 0.1 mV during a
   32-unit flip. Device load dominates, and the count of devices is the
   extraction's, so the time points a code are what the bench can change.

Fewer ramp vertices
   Each vertex of the ramp is a breakpoint after which the step restarts at a
   tenth of the segment and doubles, so each costs about four points whatever
   its length. The ramp now keeps two inner vertices, at half and three
   quarters of its 2 ns edge. The attempts below were each timed on ss,
   sample 1, alone (pinned to one core, nothing else running) and with eight
   at once (eight runs on eight cores), on the run headers of
   ``signoff sim signoff/jundac.toml linearity --corner ss --samples 2`` and
   its ff twin. The difference is the largest pad-current difference over
   all 256 codes against the eight-segment sweep of the same header, at ss
   and ff, samples 1 and 2.

   ============================= ========== ====== ======= ======== ===============
   Inner vertices                Iterations Points Alone   Eight    Difference
   ============================= ========== ====== ======= ======== ===============
   seven (eight segments)        44,555     13,014 164.9 s 163 s    reference
   none                          17,970     4,344  61.2 s  66.4 s   ff stops
   0.5                           23,516     5,619  90.2 s  84.7 s   1.5e-6 LSB
   0.5 and 0.75 (kept)           26,452     6,894  85.2 s  89.9 s   1.1e-6 LSB
   ============================= ========== ====== ======= ======== ===============

   The eight-at-once figure of the eight segments is that of the clean-clone
   CI run of e767a97. Without inner vertices both ff samples stopped with
   "Timestep too small", at 76.0006 us and 104.001 us, in steps of 0.8 ns
   through the flip. With one vertex at the middle, 59 of the 60 runs of
   ``signoff sim signoff/jundac.toml linearity --samples 20 -j 6`` passed,
   and ss, sample 15 stopped at 100.002 us, on the first step after a ramp
   whose last segment had taken 0.44 ns steps. With vertices at half and
   three quarters all 60 runs passed, and every sample's DNL and INL equals
   the eight-segment run's to the printed digits (worst DNL 0.091089 LSB at
   ss, sample 2, worst INL 0.090128 LSB at ss, sample 18). On 80 codes at
   ff, sample 1, three inner vertices at 0.35 and 0.7 of the edge and three at
   0.25, 0.5 and 0.75 took 8,063 and 9,461 iterations against 6,598 for the
   middle alone and 13,930 for eight segments.

   A last point of each hold that is settled does not move when the hold
   grows. With 2 us holds in place of 1 us, and the ramp kept, the pad
   currents moved by at most 0.00016 LSB at ss, sample 1 (code 240) and at
   ff, sample 1 (code 176), and by the same with the middle vertex alone.
   The longer hold adds about 1 us of backward-Euler steps, which leave at
   most 22 % of any VBP recovery still open, so what was open at 1 us is at
   most about 1.3 times these figures, under 0.0003 LSB.

   ``reltol=1e-3`` on the one-vertex ramp saved 5.7 % of the iterations at ss
   and 2.1 % at ff on 80 codes, and was not kept.

Open
   One run alone takes 85 s, against the 30 s budget, which stays in
   signoff/pending. Device load is 84 % of the time, every point needs at
   least two iterations, and the hold's doubling from a tenth of the last
   segment to 1 us needs about 15 points, so a code costs at least about 30
   iterations, or 28 s a run, before any flip is followed.


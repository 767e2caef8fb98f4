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

Open
   About 90 s a run is still three times the 30 s budget of one linearity
   run. Every flip of a group of 8 units or more (31 in a sweep) still
   triggers gmin stepping. The miss is listed in signoff/pending. A whole
   sign-off run on 8 cores took 31 minutes for its spec check, most of it in
   the 60 linearity runs.

HBM tester too slow and too weak
================================

Symptom
   In plain ngspice runs, a plain R-L-C tester gave 0.61 A per kV into a short, too close to the
   JEDEC JS-001 floor of 0.60, and the first hbm run took 8 minutes.

Cause
   The series inductance and the strays slow the edge and cut the peak. The
   run used a 0.05 ns print step, and ngspice caps its step at the print
   step, which gave 64,000 time points.

Fix
   1.4 pF across the 1.5 kohm resistor with 7 uH gives 0.668 A per kV, a
   5.75 ns rise and a 142 ns decay. ``tran 2n`` brought the run to 34 s with
   the figures unchanged to four digits.

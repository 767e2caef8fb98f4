Transient benches ran with a 0.1 ns step cap
============================================

Symptom
   The first function deck took 14 minutes at tt in ``signoff sim`` on the
   schematic, against a budget of
   180 s. A 400 ns piece of the settling deck took 3,000 accepted time points.

Cause
   ngspice caps the internal step at the print step, so ``tran 0.1n ...``
   never stepped over 0.1 ns, even while the output sat settled. The code bits
   also came from behavioural sources that used ``floor()`` of a code ramp,
   which jump without a breakpoint and made the step control hunt for each
   edge in steps under a picosecond.

Fix
   Each bit is now its own PWL source with 0.2 ns edges, written by
   benches/stimulus.py, so every edge is a breakpoint. The print step is 1 ns
   for function and leakage and 0.5 ns for settling and power. The settling
   run fell to 40 s and the function run to about 5 minutes with the first
   change alone.

Model bench lost in the DVDD ramp
=================================

Symptom
   The model bench at tt stopped at mismatch sample 5 with "Timestep too
   small" at 1.63 us of the DVDD-at-0 case (DVDD near 0.44 V, at the
   detector's threshold), trouble with node sel0. Samples 1 to 4 ran.

Cause
   The power-down transients ran under the staircase's options,
   ``maxord=1 trtol=1e9``, which turn truncation-error control off: the
   step grew to 0.33 us over the DVDD ramp and Newton lost the latches as
   they flipped. The EN-low case also held the lines high, a state the
   logic's gate never leaves on the macro's lines.

Fix
   The power-down cases set ``trtol=7 maxord=2`` (ngspice's defaults)
   before their transients, and the lines fall with EN in both cases, as the
   logic drives them. Sample 5 then ran both cases (0.367 nA into the pad
   in each), and with a 10 ns step cap instead it gave the same figures.

Level shifters came up steering to the pad
==========================================

Symptom
   The sequencing bench in ``signoff sim`` on the schematic (AVDD ramped over 100 us with DVDD at 0) put 1.0 mA
   on the pad at tt: every group came up steering to CORE.

Cause
   With DVDD at 0 both pull-downs of the cross-coupled stage are off, and the
   latch resolves from leakage while AVDD passes the thresholds. A keeper on B
   gated by A, meant to bias that choice, loaded A with its gate and made B
   win. Without the keeper the choice went either way by corner (A won at tt
   and 85 C, B at -40 C), and the low node floated at about 0.6 V.

Fix
   A DVDD-absent hold replaces the keeper. A 0.3/40 um PMOS pulls NOFF to
   AVDD, a 2/0.45 um NMOS gated by DVDD pulls it down once DVDD is up, and
   NOFF gates a 1/0.45 um NMOS that holds B at AVSS. The latch now comes up
   with B at 0 V at tt, ss and ff, -40 C and 85 C, and returns to
   steer-to-AVSS whenever DVDD drops. The sequencing bench reads 0.10 uA (tt),
   0.21 uA (ss) and 0.11 uA (ff), against 0.39 uA. The hold costs about 1 uA
   of AVDD current a shifter while DVDD is up.

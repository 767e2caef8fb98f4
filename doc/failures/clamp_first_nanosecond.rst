Clamp let AVDD reach 5 V in the first nanosecond
================================================

Symptom
   In plain ngspice runs of the first clamp schematic, AVDD reached 4.4 to 5.0 V at 0.5 ns into a 2 kV
   discharge.

Cause
   The 800 um PMOS of the gate driver couples its gate (n2) up with the
   rising AVDD while the first inverter's output (n1) still lags, so the
   driver turns on late.

Fix
   A 1 pF cap_cmim from n2 to AVSS and a strong NMOS in the second inverter
   hold n2 down. AVDD at 0.5 ns fell to 2.5 to 3.0 V.

IREF switch in its own well
===========================

Symptom
   The PMOS switch between the IREF pin and the mirror's gate node dropped
   1.18 V at 31.37 uA at ss, 3.0 V, -40 C, leaving the pin at 0.61 V above
   AVSS, with its gate at AVSS and its well at AVDD.

Cause
   The gate node sits 1.2 V below AVDD, so with its well at AVDD the
   switch's threshold rose with the body effect until only a few tens of mV
   of overdrive were left, and the switch ran saturated.

Fix
   The switch's well is tied to the gate node, its source in operation, and
   the switch is 4 um wide. It drops 74 mV at the same corner. In power-down
   the gate node and the well are at AVDD and the pin is shunted to AVSS, so
   no junction of the switch is forward biased.

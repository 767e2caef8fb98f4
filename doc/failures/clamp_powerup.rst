Clamp conducted during a slow power-up
======================================

Symptom
   In plain ngspice runs of the clamp schematic, a 100 us AVDD ramp drew a 4 to 10 mA peak through the clamp. After the
   first fix, the crossing with ff transistors against wcs passives at 85 C
   still drew 273 uA, against a limit of 100 uA.

Cause
   Below about 0.5 V of AVDD the inverters have no gain. A very weak NMOS in
   the first inverter (0.5/20 um) and a weak PMOS in the second left the
   clamp gate following AVDD. At the crossing, the larger detector lag (about
   58 mV) kept n1 up through that range.

Fix
   A 2/6 um NMOS in the first inverter, a 20 um PMOS in the second, a smaller
   n2 capacitor, a 112 kohm rhigh bleeder on the clamp gate and a 540 kohm
   bleeder on n1. The peak is now 0.5 to 0.8 uA at tt, ss and ff, and 0.62 uA
   at the crossing. The crossing is kept for ``make crossings``.

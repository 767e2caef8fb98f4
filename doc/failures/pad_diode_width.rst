Primary pad diode too narrow for its drain resistance
=====================================================

Symptom
   In plain ngspice runs of the schematic with 1200 um of primary PMOS, PAD - AVDD reached 5.7 V at 2 kV.

Cause
   The gate-off hv PMOS conducts through its drain series resistance (about
   1970 ohm um), not through a junction at its current limit.

Fix
   4000 um at L 1 um (long for a low off current), split into 2000 copies.
   PAD - AVDD is 2.4 to 2.6 V at 2 kV over every corner and temperature.

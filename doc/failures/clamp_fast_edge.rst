Fast tester edge lifted AVDD to 4.8 V at 4 kV
=============================================

Symptom
   With the fast-edge tester (2.06 ns rise) added to the hbm bench, the AVDD
   peak at 4 kV reached 4.80 V with ss transistors against bcs passives at
   85 C (``signoff sim benches/crossings.toml hbm --corner ss_bcs_hot``),
   against 4.59 V with the mid-window tester. At 2 kV it rose from 3.02 to
   4.04 V there.

Cause
   The fast tester's current rises at up to 2.4 A/ns at 4 kV, and the peak
   came 0.3 to 0.4 ns into the discharge, before the gate driver had charged
   the 4000 um clamp gate. In plain ngspice runs of the bench at ss and 85 C,
   three times the AVDD decoupling capacitor took 0.17 V off the peak, and
   twice the driver PMOS made it 0.02 V worse with its larger gate load.

Fix
   A 3 pF cap_cmim from AVDD to the clamp gate. The early peak is gone, and
   the AVDD peak at 4 kV is now set by the clamp's on-voltage at the tester's
   peak current: 4.58 V at the crossing. The 2 kV peak there fell to 3.13 V.

Series stack in the DVDD-absent detector
========================================

Symptom
   The hbm and matrix benches stopped in their first nanosecond with
   "timestep too small, trouble with node avdd" at ss, 85 C, once the
   shared DVDD-absent detector was in the macro.

Cause
   The detector's 160 um pull-up was drawn as four 40 um PMOS in series.
   The three nodes between them carry only junction capacitance of a
   0.3 um wide device, and in an unpowered discharge they had to follow
   AVDD through channels that are off.

Fix
   The pull-up is one sg13_hv_pmos of 0.3 um by 160 um. Its current is the
   same (0.2 uA at ff, 3.6 V, 85 C), and both benches run through again.

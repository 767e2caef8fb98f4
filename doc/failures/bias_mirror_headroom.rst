Bias mirror unit headroom at ss
===============================

Symptom
   The bias_replica bench on the drawn bias mirror gave a replica unit
   V_SD - V_DSsat of 0.060 V at ss, 3.0 V, -40 C (V_SD 0.348 V, V_DSsat
   0.288 V), against the 0.1 V of the block's design target. The schematic
   gave the same figures.

Cause
   The first cut sized the cascode bias diode xd (5.6 um by 4 um) from the tt
   tables, for a V_SG of the cascode's own V_SG plus 2 / (gm/ID) plus 0.1 V.
   The tables are swept at a V_DS of 0.6 V with the source on the bulk, so
   they leave out the cold corner and the cascode's source, which sits about
   0.35 V below its well. V_DSsat is taken here from the PSP model's own vdss
   output.

Fix
   xd is 3.6 um wide at the same length. The margin is now 0.161 V at ss
   (V_SD 0.448 V), 0.186 V at tt and 0.210 V at ff, and the replica current
   stays at 3.9215 uA at tt (``signoff run signoff/bias_mirror.toml`` on
   commit d43d937, merged extraction). The unit's V_SD at ss stays inside the 0.6 V that the
   headroom budget gives the source.

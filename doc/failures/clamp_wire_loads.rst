Wire loads in the clamp schematic failed LVS
============================================

Symptom
   The first LVS run of the drawn clamp failed with "the schematic holds
   ideal elements, which can't be drawn: xw1, xw3".

Cause
   cells/esd_clamp.spice still carried the cparasitic estimates of the wiring
   on det (20 fF) and on the clamp gate (300 fF) from before the block was
   drawn. The layout has no such devices, and its wiring capacitance now
   comes from the extraction.

Fix
   Both cparasitic lines were removed, and LVS matched on the next run. On
   the schematic without them, ``clamp_powerup`` gave 0.76, 1.38 and 0.61 uA
   and ``clamp_idle`` (3.6 V, 85 C) 0.014, 0.0035 and 0.058 uA at tt, ss and
   ff, against 0.76, 1.37 and 0.61 uA and 0.014, 0.004 and 0.058 uA in
   doc/esd.rst, which were simulated with them.

Bias mirror capacitor island short of TopMetal1
===============================================

Symptom
   The first DRC run of the drawn bias mirror (``signoff run
   signoff/bias_mirror.toml --only drc``) reported six TV1.d errors (TopMetal1
   enclosure of TopVia1 under 0.42 um) at x = 47.115 um, along the left edge
   of the island that joins the capacitor's top plate to the VBP line.

Cause
   layout/bias_mirror.py started the island's TopMetal1 0.3 um inside the
   Metal5 island, while the TopVia1 array is placed 0.52 um inside the Metal5.
   That left 0.22 um of TopMetal1 beyond the cuts on that side.

Fix
   The island's TopMetal1 starts at the Metal5 island's edge, so every cut is
   enclosed by 0.52 um. The next run gave zero DRC errors.

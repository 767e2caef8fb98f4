Metal5 straps of the pad network wider than the slit limit
==========================================================

Symptom
   The first DRC run of pad_network reported two Slt.c.M5 errors (Metal5
   wider than 30 um without slits), on the PAD and AVDD straps.

Cause
   The three Metal5 straps were split over the block's height as 30, 33 and
   51 um.

Fix
   Each strap is now at most 29.5 um wide, with 2 um between them: AVSS at
   the bottom, PAD above it, and AVDD in two straps at the top, both labelled.
   The AVDD straps are joined through the columns below them. The next run
   gave no Slt error.

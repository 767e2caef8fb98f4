Floorplan buses off grid and too wide
=====================================

Symptom
   The kit's KLayout deck on the first build/gds/jundac.gds reported
   off-grid TopMetal1, TopMetal2 and top-via shapes, and the plan's bars of
   60 to 90 um would have needed slits (Slt.c: no TopMetal wider than 30 um
   without them).

Cause
   The bar and tap edges came from the blocks' strap coordinates and from
   fractions of their widths, which do not fall on the 5 nm grid. The bars
   were drawn as single rectangles.

Fix
   layout/jundac.py snaps every edge and cut origin to the grid, and draws
   each bar and tap as strips of at most 29 um with 5 um between them. The
   deck then found no violation (``make drc-macro``, density rules left
   out). The first floorplan also ran the clamp's AVDD strip up through the
   clamp's TopMetal1 capacitor plates. The clamp now sits 60 um higher, so
   that its AVDD strap lies under the AVDD bar, and its strips stop below
   the plates.

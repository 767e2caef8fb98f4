Contact and via arrays of the pad network at the small-array pitch
==================================================================

Symptom
   The first DRC run of pad_network reported one Cnt.b1, 1358 V1.b1, 337
   V2.b1 and 42482 V4.b1 errors, on the AVSS side rail, the rppd heads' straps
   and every Via4 array under the Metal5 straps.

Cause
   The arrays were filled at the minimum spaces (0.18 um for contacts,
   0.22 um for vias). The kit asks for 0.20 um between contacts in an array of
   more than four rows and columns, and 0.29 um between vias in one of more
   than three.

Fix
   The cut filler in layout/pad_network.py takes the wider space whenever an
   array would have more than that many cuts both ways. Together with the
   narrower Metal5 straps (pad_metal5_slits.rst), the Via4 count went from
   42,449 to 30,030, still 9,240 to 11,396 cuts a net for the 2.67 A of a
   4 kV discharge. The next run gave no cut error.

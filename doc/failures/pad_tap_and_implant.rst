Pad network taps and PMOS implant too close to their well and gates
===================================================================

Symptom
   The first DRC run of pad_network in the kit's KLayout deck
   (``signoff run signoff/pad_network.toml --only drc,lvs``) reported 32 NW.e1
   errors (NWell enclosure of an n+ tie inside ThickGateOx under 0.62 um) and
   4200 pSD.i1 errors (pSD enclosure of a PMOS gate inside ThickGateOx under
   0.40 um), two for each of the 2100 PMOS fingers. LVS matched.

Cause
   The tap under each supply bus ran out to the outer metal edge of the ring,
   0.6 um inside the well edge. The pSD of a row enclosed its active by
   0.18 um, the thin-oxide value, and a finger's gate reaches the active edge
   along its width.

Fix
   layout/pad_network.py stops each bus tap at the ring's tap, draws the well
   and the thick-oxide marker 0.8 um outside the ring, and extends the row's
   pSD 0.4 um past the active. The active moved 0.1 um further from the tap
   (0.9 um from the supply axis) to keep 0.3 um between the pSD and the n+
   tap. The next run gave no error of either kind.

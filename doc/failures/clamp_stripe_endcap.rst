Clamp stripes stopped short of the top source bus
=================================================

Symptom
   The first DRC run of the drawn clamp (``signoff run
   signoff/esd_clamp.toml --only drc``) reported 420 M3.c1 errors (Metal3
   endcap enclosure of Via2 under 0.05 um) along the source bus above the
   top row of clamp fingers, at y = 28.76 um.

Cause
   layout/esd_clamp.py ran the Metal3 and Metal4 stripes up to the upper edge
   of the top row's source bus. That row is drawn upside down, and its bus
   rectangle came back with the upper y first, so the stripes ended at the
   bus's lower edge while the Via2 arrays filled the whole bus.

Fix
   Every rectangle of a row is returned with its lower y first. The stripes
   now cover the bus, and the next run gave zero DRC errors.

Bench probes lost in the extracted ESD blocks
=============================================

Symptom
   With the clamp and the pad network simulated from their extractions, the
   hbm bench's probes ``@n.xdut.xclamp.xm1...`` and ``@n.xdut.xpad.xrs...``
   named devices that no longer exist.

Cause
   Magic numbers its devices (X0, X538 and so on), and the numbers change
   with any edit of the layout.

Fix
   tools/merge_fingers.py names every device of the merged netlist after its
   model and nets, for example ``xsg13_hv_nmos_gate_avdd_avss`` for the clamp
   NMOS and ``xrppd_avss_core_pad`` for R_s. The hbm bench probes those
   names. The extracted rppd has CORE and PAD the other way round, so the
   bench no longer negates its current, and the post script prints the R_s
   peak in magnitude.

Discharge run stopped in the tail
=================================

Symptom
   Before the clamp gate capacitor was added, the fast-edge transient of the
   hbm bench with ss transistors against bcs passives at -40 C and 2 kV
   (``signoff sim benches/crossings.toml hbm --corner ss_bcs_hot``) stopped
   with "Timestep too small" at 0.73 us. The run printed no figure, and its
   rows were not measured.

Cause
   Not isolated. At that time the clamp starts to regulate AVDD in short
   bumps, each a fraction of a nanosecond long, as the detector and the first
   inverter hand the gate back and forth.

Fix
   None in the bench. With the 3 pF gate capacitor of the fast-edge fix
   (``clamp_fast_edge.rst``) every run at tt, ss, ff and at this crossing
   completes. A run that stops again leaves its rows without a figure, and
   they fail.

Short drain stubs and a one-line bus under the minimum metal area
=================================================================

Symptom
   The first DRC run of unit_array in the kit's KLayout deck reported four
   M2.d errors (Metal2 area under 0.144 um2) at drain stubs and one M4.d
   error (Metal4 area under 0.144 um2) on the bus of S7.

Cause
   A drain stub runs on Metal2 from the unit's drain strip to its group line.
   Where the group's track lies right over the drain strip, the stub shrank to
   the 0.3 um by 0.3 um overlap (0.09 um2). S7 has one unit, so its Metal4 bus
   met a single track and was only 0.3 um by 0.4 um (0.12 um2).

Fix
   layout/unit_array.py keeps every stub at least 0.6 um long and every bus at
   least 0.6 um wide (0.18 um2 and 0.24 um2). The next run gave zero DRC
   errors, and LVS still matched.

Power grid did not fit the logic
================================

Symptom
   The stock flow stopped in 2_4_floorplan_pdn, first with PDN-0351 (rings
   outside the die) at a core margin of 10 µm and then with PDN-0185 (no room
   for the TopMetal1 straps) at 30 % core utilisation, where the core was
   46 µm wide.

Cause
   The platform's grid places a 5 µm TopMetal1 and TopMetal2 ring 4.5 µm
   outside the core and straps at an offset of 13.6 µm, so it needs a core
   margin of 17.5 µm and a core more than about 50 µm wide. The 44 cells of
   jundac_logic fill 838 µm².

Fix
   flow/config.mk keeps the platform's core margin and sets a core
   utilisation of 15 %, which gives a 65 µm core (4195 µm²) in a die of
   10180 µm². Detailed routing converges with no violation.

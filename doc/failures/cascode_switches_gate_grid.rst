Cascode switch rows off the manufacturing grid
==============================================

Symptom
   The first LVS run of cascode_switches (``signoff run
   signoff/cascode_switches.toml --only lvs``) found 46 device classes in the
   layout against 36 in the schematic. Switch fingers of groups 1, 3, 4 and 9
   came out with L of 0.395 um and 0.405 um beside the drawn 0.4 um.

Cause
   layout/cascode_switches.py spread the columns evenly over the outline and
   centred the switch rows under the wider cascode rows, so a row could start
   at a fraction of the 5 nm grid. Each rectangle was snapped on its own, and
   the two edges of a gate snapped in opposite directions.

Fix
   The column edges and the row offsets are snapped to 10 nm before any
   finger is drawn. The next run matched, with every group in three devices.

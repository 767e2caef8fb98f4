Long pull-up of the DVDD-absent detector
========================================

Symptom
   The hbm and matrix benches stopped in their first nanosecond with
   "timestep too small, trouble with node avdd" once the shared DVDD-absent
   detector was in the macro: at ss, 85 C, 2 kV with its pull-up drawn as
   four 0.3 um by 40 um PMOS in series, and with ss transistors against bcs
   passives, 85 C, 4 kV (PAD+ to AVSS, ``make crossings``) with one PMOS of
   0.3 um by 160 um.

Cause
   With the stack, the three nodes between the devices carry only the
   junction capacitance of a 0.3 um wide device, and in an unpowered
   discharge they had to follow AVDD through channels that are off. The
   single device of 160 um failed at the same instant as the stack, while
   40 um and 100 um devices ran through the same 4 kV discharge. The
   failure follows the device's length, and 100 um is the longest length
   that was tried and ran through.

Fix
   The pull-up is one sg13_hv_pmos of 0.3 um by 100 um. It draws 0.32 uA at
   ff, 3.6 V, 85 C, against 0.2 uA for the 160 um device, which the standby
   row still holds with room.

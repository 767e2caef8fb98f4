Triode cascode fault passed the output-resistance row
=====================================================

Symptom
   A planted fault that put the gates of group 0's cascodes on AVSS, so that
   they ran in triode, left cascode_rout at 145 Mohm at ss against its
   3.9 Mohm floor (576 Mohm without the fault, with the VBC diode then
   5.6 um wide). The row could not show that it fails.

Cause
   With the cascodes in triode, the 32 array units see V_SD = 1.49 V in
   place of 0.34 V and sit deep in saturation. At L = 4.7 um their own output
   resistance, about 4.6 Gohm a unit at ss, clears the 125 Mohm budget
   without any cascode, so a fault that only takes the cascodes' gain away
   leaves the row met.

Fix
   tests/faults/cascode_gate.patch puts the cascode gates of group 0 on
   CORE instead. Each cascode then follows CORE as a source follower and
   passes a step at CORE on to the units' drains. The row read 1.75 Mohm at
   ss (2.77 Mohm at tt, 3.77 Mohm at ff) with the 5.6 um diode, and 1.76
   Mohm at ss in the fault run of ``signoff run
   signoff/cascode_switches.toml`` with the 3.6 um diode, against 3025 Mohm
   without the fault.
   Ideal current sources in place of the units would fix the group's current
   by KCL and hide this fault as well.

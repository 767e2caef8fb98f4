CORE to switch gate margin at a negative PAD-to-AVDD zap
========================================================

Symptom
   The first pin-matrix run on the drawn pad network gave 4.58 V between
   CORE and the switch gates for PAD negative to AVDD at ss, 85 C, 2 kV,
   0.42 V under the 5.0 V row (``signoff sim signoff/jundac.toml matrix
   --corner ss --at hbm_kv=2 --at stress=4 --at temp=85``).

Cause
   The tester current returns from AVDD through the clamp and the primary
   NMOS diode, which holds PAD 4.4 V below AVSS. R_s then drives about 18 mA
   out of CORE through the 100 um secondary NMOS, whose drop of 1.71 V adds
   to the clamp's 2.87 V. The switch gates sit near AVDD in the unpowered
   macro.

Fix
   The secondary NMOS grew to 400 fingers of 1 um (m=400 in the schematic,
   50 fingers in 8 rows in layout/pad_network.py). Its drop at the same
   stress fell to 1.14 V and the CORE-to-gate figure to 4.02 V. The block
   grew by 9.5 um in height. A first try reused the old Metal5 strap split,
   which put a third AVDD strap over the secondaries and gave M5.c1, V4.c1
   and V4.b errors. The AVDD straps now end at the PMOS ring, and the block
   passes DRC and LVS again.

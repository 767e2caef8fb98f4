Benches starting in power-down
==============================

Symptom
   With EN held high, the function bench read codes 1 and 2 as 0 and
   code 3 as 4.6 LSB at tt: the first 2 us of every run with the logic
   showed a wake-up.

Cause
   d_cosim holds its outputs at 0 through the operating point and drives
   them only from the first time step, after its 0.3 ns delay. The EN line
   from the logic is therefore low in the operating point, and the DAC
   starts every run powered down.

Fix
   The benches that keep the DAC enabled (function, settling, leakage,
   power) tie the macro's EN line to DVDD. The powerdown bench takes EN
   through the logic and lets the first 5 us pass before EN falls, and the
   sequencing bench starts unpowered, so both keep the logic's EN line.

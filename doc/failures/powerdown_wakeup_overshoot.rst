Wake-up overshoot from the cascode bias
=======================================

Symptom
   With VBC pulled to AVDD in power-down, EN rising at full scale gave a
   PAD current 25 % above full scale (1.25 mA at tt, 76 LSB over the final
   value) 1 us after the edge, and the current came back within 0.5 LSB
   only 2.3 us after EN rose (powerdown bench, tt, extracted blocks).

Cause
   VBC is made by a copy of VBP, so it came down only after VBP had
   settled. Until then every cascode stayed off, the array's drains sat at
   AVDD, and the units' gates carried the charge of devices in triode with
   no current. When the cascodes turned on, the drains fell by 0.4 V and
   the gates' charge pulled VBP 55 mV below its final value, which the
   filter then took its own time constant to recover.

Fix
   The VBC pull-up is left out. In power-down VBC rests on its diode load
   near AVDD - 0.5 V, which keeps every cascode off while VBP holds every
   unit off, and the cascodes come on with the units. The wake-up then
   approaches full scale from below: 1.81 us at ss with no current above
   the final value. The row ``wakeup_peak`` holds the largest PAD current
   after EN rises within half an LSB of full scale.

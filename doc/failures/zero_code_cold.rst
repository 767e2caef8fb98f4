Zero-code current went unread when cold
=======================================

Symptom
   At the ss_high_cold crossing of ``make crossings`` (ss, AVDD 3.6 V, DVDD
   1.08 V, -40 C, wcs passives) the leakage bench printed
   ``zero_code_ua = 1.5188e-06``, and signoff left the zero_code row not
   measured: a figure more than a thousand times under its limit reads to it
   like one printed without its unit's prefix.

Cause
   The figure is right. At -40 C the current into the load at code 0 is
   about 1.5 pA, close to the simulator's current tolerance (abstol of 1 pA),
   so it says no more than that the current is a few pA at most. The locked
   corners never reach it, because the zero_code row sets 85 C, where the
   same bench reads 3 to 60 nA.

Fix
   The leakage bench lists ``zero_code_ua`` in ``as_printed``, since the deck
   scales the load current to uA itself. The row is then judged at the
   crossing and met. The crossing stays in ``make crossings``.

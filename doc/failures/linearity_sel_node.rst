Linearity run stopped at a thermometer carry
============================================

Symptom
   In the whole run with six extracted blocks, the linearity run at ss,
   sample 2 stopped 3 ns into the step from code 223 to 224 with "Timestep
   too small ... trouble with node sel0", so the dnl and inl rows had no
   value there. The same sample had passed on the first switch layout, and
   ``option itl4=40`` did not help.

Cause
   The bench drives each SEL pin through 1 kohm, and the pin carried only the
   shifter's gates and the extracted coupling to its internal nodes, a node
   with a time constant of picoseconds. At the carry the shifters' internal
   flips coupled into it, and the step control chased that node down to
   1e-18 s.

Fix
   benches/model_lines.spice, which the linearity and model benches share,
   loads each SEL pin with 10 fF, about the wire from the logic to a
   shifter. The failing run then finished all 256 codes (ngspice on the run
   folder of the whole run, extracted blocks). The settled points
   are read at the end of each 1 us hold: at tt, sample 1 the 256 pad
   currents with and without the 10 fF differ by at most 0.75 pA, and the
   run's DNL (0.0397 LSB) and INL (0.0328 LSB) agree to four digits.

d_cosim library build failed silently
=====================================

Symptom
   The first build of the logic for d_cosim left a hidden file ``.so`` and
   no usable library, and ``ngspice vlnggen`` still exited with 0.

Cause
   vlnggen names its library after a source that ends in ``.v``, so the
   ``.sv`` source gave an empty stem. It also returns 0 when Verilator fails.

Fix
   rtl/Makefile links build/logic/jundac_logic.v to the RTL and checks that
   the library exists after the build, printing the build log if it does
   not. Icarus also refused a constant part-select of the code inside
   ``always_comb``, so the decoder takes the three MSBs from a separate
   signal.

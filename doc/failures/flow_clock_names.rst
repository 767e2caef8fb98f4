Clock tree left without parasitics
==================================

Symptom
   The first routed run of jundac_logic read its SPEF with warnings STA-1648
   and STA-1650 for every buffer and net of the clock tree
   (``clkbuf_0_inputs\[8\]`` not found), so the tree was timed without wire
   parasitics at both corners.

Cause
   The tree builder names its buffers and nets after the clock net, which is
   the bus bit ``inputs[8]``. OpenROAD writes such names escaped into the
   SPEF, and read_spef then finds no instance or net by them.

Fix
   flow/post_cts.tcl renames every instance and net with ``inputs[8]`` in its
   name (``clkbuf_0_inputs_8_``) right after the tree is built, before any
   later step writes parasitics. Renaming every bracketed net broke the SPEF
   in another way (register nets of the decoder were written as
   ``thermometer\_0\_`` and read_spef stopped), so only the tree is renamed.
   The flow bench fails when the timing log lacks a corner's slacks, and the
   final log is clean of STA-1648 and STA-1650.

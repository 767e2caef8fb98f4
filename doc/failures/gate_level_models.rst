Kit cell models rejected by Icarus
==================================

Symptom
   Compiling the routed netlist of jundac_logic with the kit's
   sg13g2_stdcell.v stopped with "sorry: ifnone with an edge-sensitive path
   is not supported" for every cell.

Cause
   Every cell model has a specify block with conditional edge paths. The
   paths carry only zero delays, but the flip-flops take their inputs through
   the ``delayed_*`` nets that the $setuphold and $recrem checks drive, so the
   blocks cannot simply be deleted.

Fix
   flow/cell_models.py writes a copy of the models into the bench's run
   folder without the specify blocks and with ``assign delayed_D = D;`` for
   every delayed net. A netlist with one AND gate swapped for an OR gate
   gave 259 failures in the gate-level run, and the routed netlist gives none.

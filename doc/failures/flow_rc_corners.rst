Both corners timed on one extraction
====================================

Symptom
   The flow bench timed the slow and the fast corner on the same
   6_final.spef, so neither corner saw the kit's high or low RC. Over the 70
   nets of jundac_logic that extraction gives 194 fF, where the kit's min
   rules give 359 fF and its max rules 455 fF.

Cause
   The flow's final step extracts once, with the platform's
   rcx_patterns.rules, which is a link to IHP_rcx_patterns.rules and not one
   of the kit's corner rules.

Fix
   flow/signoff.tcl extracts the final database again for its corner, with
   ihp-sg13g2.max.magic.rules at the slow corner and
   ihp-sg13g2.min.magic.rules at the fast one, and times that SPEF. The log
   names the rules file, and the bench's parser fails a corner whose rules
   are not its own or whose drivers are not all annotated. OpenRCX reports a
   missing rules file (RCX-0468) and then crashes, so signoff.tcl checks the
   file before the extraction.

   On the layout with EN, the slow corner's setup slack went from 4.897 ns
   to 4.660 ns and the fast corner's hold slack from 0.174 ns to 0.178 ns.
   The worst slack is the fast corner's hold slack from the switch register
   to SEL[7].

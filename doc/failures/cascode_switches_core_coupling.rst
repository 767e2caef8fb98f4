Wake-up glitch on the pad through the switch rows
=================================================

Symptom
   With every block simulated from its extraction, the sequencing row
   (AVDD first, then DVDD with RST_N low and EN following it) read 0.677 uA
   at ss against its 0.39 uA limit, 0.314 uA at tt and 0.294 uA at ff. The
   schematic had given 0.09 to 0.11 uA. The peak came at the bias's wake-up,
   about 128 us into the run, with every switch steered to AVSS.

Cause
   While VBP falls and VBC still holds the cascodes off, the units charge the
   S lines to AVDD. Once VBC follows, the cascodes dump that charge into the
   C nodes, which rise by 0.36 V in about 50 ns until the OFF switches carry
   it. In the first drawing each ON switch finger had its C and CORE strips
   on Metal1 and Metal2 side by side over the whole finger, 13.5 fF from C
   to CORE a 32-unit group and 109 fF in all. That coupling carried the C
   nodes' rise to CORE and the pad. Removing only those twelve capacitors
   from the extraction brought the peak back to 0.085 uA.

Fix
   Every strip of layout/cascode_switches.py reaches its Metal2 rail and via
   at its bus end only, and the switch rows take their contacts at that end
   too, so a C strip and a CORE strip no longer run side by side. C to CORE
   is now 1.29 fF a 32-unit group. Wider finger spacing in the switch rows
   was tried first: at 1.2 um of pitch the coupling only fell to 8.7 fF, and
   the wider columns broke the Metal3 spacing between neighbouring SW and SWB
   lines. The sequencing run with enable=1 now reads 0.086 uA at ss, 0.093
   uA at tt and 0.111 uA at ff, and 0.107 uA at ss, 3.6 V, 85 C (signoff sim
   of the sequencing bench on the tree of 27548e2, extracted blocks).

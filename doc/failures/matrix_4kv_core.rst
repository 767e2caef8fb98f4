CORE beyond 5 V of the rails at a 4 kV pin stress
=================================================

Symptom
   The 4 kV stretch rows of the pin matrix (``make crossings``) missed with
   the 4000 um clamp: with ss transistors against bcs passives at 85 C,
   CORE - AVSS reached 5.32 V under PAD positive to AVSS (stress 1) and
   CORE - AVDD and CORE - SW 6.10 V under PAD negative to AVDD (stress 4),
   against 5.0 V. AVDD - AVSS at the core held at 4.48 V.

Cause
   Both figures are the clamp's voltage at the tester's peak current plus
   one secondary diode's drop. In stress 1 CORE sits about 0.85 V above the
   4.47 V rail, across the secondary PMOS; in stress 4 the secondary NMOS
   carries the current that R_s lets out of CORE and adds about 1.63 V to
   the clamp's 4.48 V. The clamp's on-voltage, not the detector or the
   driver, is the larger term.

Attempts
   Plain ngspice runs of the matrix deck during design, ss_bcs_hot, 85 C,
   4 kV, each change alone on the merged extractions, stress 1 CORE - AVSS
   and stress 4 CORE - AVDD (V):

   .. list-table::
      :header-rows: 1

      * - Change
        - Stress 1
        - Stress 4
      * - none (4000 um clamp)
        - 5.32
        - 6.10
      * - R_s 300 ohm
        - 5.24
        - 5.83
      * - R_s 450 ohm
        - 5.21
        - 5.71
      * - secondary NMOS 800 um
        - not run
        - 5.82
      * - secondary NMOS 1600 um
        - not run
        - 5.65
      * - secondary PMOS 400 um
        - 5.31
        - 6.10
      * - clamp 6000 um
        - 4.25
        - 5.03
      * - clamp 7000 um
        - 4.06
        - 4.73
      * - clamp 8000 um
        - 4.08
        - 4.56
      * - clamp 8000 um, driver 1200 um
        - 4.05
        - 4.53

   R_s and the secondaries move stress 4 by a few hundred millivolts at
   most and cost headroom or CORE capacitance; the clamp width moves both.

Fix
   The clamp doubled to 8000 um (m=400 in ``cells/esd_clamp.spice``,
   1600 fingers of 5 um in eight rows in ``layout/esd_clamp.py``), with the
   driver and the gate capacitor unchanged. The Metal5 straps, now taller
   than the 30 um slit limit, are split in two per net. The block grew from
   127.8 to 157.2 um in height, and the floorplan moved it 30 um down so
   that its AVDD strap stays under the AVDD bar. The clamp's TLP voltage at
   1.33 A fell from 2.56 to 1.85 V, its idle current at ff, 3.6 V, 85 C rose
   from 0.052 to 0.086 uA and its power-up peak at ss from 1.45 to 1.70 uA,
   all within their rows. doc/crossings.rst gives the 4 kV matrix figures.

Bias filter bench read a void operating point at ss
===================================================

Symptom
   The first whole sign-off run with the ``bias_filter`` bench recorded a
   time constant of 11.25 us at ss against 0.28 us at tt and 0.30 us at ff.
   Sweeping from 1 Hz showed VBP falling by ten every decade, an integrator.

Cause
   The operating point of the bias mirror and the array alone did not
   converge from zero at ss and -40 C: VBP read 7e12 V and IREF 213 V. The
   AC run then linearised that state.

Fix
   The bench sets nodesets at the mirror's own operating point (VBP and
   IREF 1.15 V under AVDD, VBC 1.3 V under it, the reference's source 0.4 V
   under it). ``signoff sim signoff/jundac.toml bias_filter`` then gave
   279 ns at tt, 258 ns at ss and 299 ns at ff. The DAC benches were not
   affected, since they run the mirror inside the whole DAC.

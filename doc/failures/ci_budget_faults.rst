CI over its 40-minute budget after the power-down mode
======================================================

Symptom
   The clean-clone ``.ci/run`` of commit 93d9b27 (8 cores, empty HOME)
   took 43.9 minutes and 231 CPU-minutes, against 40 minutes. Setup, build
   and tests took 2.3 minutes and the three block configurations 1.3; in
   ``signoff run signoff/jundac.toml -j 8`` the spec took 1,504 s and the
   faults 914 s, against 1,370 s and 368 s in the run of commit 21bc09f.

Cause
   The spec grew by the powerdown bench (9 runs, 339 s summed), the second
   sequencing run and the model bench's two power-down transients (about
   27 s of a 170 s run). Most of the growth is in the faults. signoff runs
   the faults side by side and gives each the cores divided by their count:
   with the fifth fault (the IREF switch) each fault's run gets ``-j 1``
   (its run.log.cmd), where eight cores over four faults give two each. The faults on the bias
   reference and on the model fit each run the model bench's five samples,
   which now go one after another (five runs of about 180 s each, 910 s),
   while the decoder, shifter and IREF switch faults end within 3 minutes
   and leave their cores idle.

Not fixed yet
   The model bench's run would have to fall to about 130 s to bring the
   faults under 11 minutes. Shortening the power-down transients saves
   about 17 s a run; the rest is the staircase of 256 settled codes that the
   linearity bench shares (doc/failures/linearity_sweep.rst). The item stays
   in signoff/pending as ``ci_budget``.

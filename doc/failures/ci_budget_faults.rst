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

Attempts
   With the shifter drawn, its planted fault runs in
   ``signoff/level_shifter.toml`` on the same bench and row, so the DAC's
   configuration has four faults and each gets two cores. The six block
   configurations run beside the DAC's on one more job, and each fault
   draws and extracts only the block that it patches. The clean-clone run
   of e767a97, with every DAC bench on six extracted blocks, took 40.5
   minutes: 1,753 s of spec and 550 s of faults, the two model-bench faults
   taking 547 and 548 s. That meets the 42 minutes of the drawn core and
   misses the 40 minutes by 0.5 minutes, so the item stays in
   signoff/pending as ``ci_budget``. The rest is the model bench's staircase
   of 256 settled codes, which the linearity bench shares
   (doc/failures/linearity_sweep.rst).

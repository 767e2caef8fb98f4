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

   The two faults then moved off the model bench. The ``fit`` bench
   (measure/posts/fit.py) characterises the transistors at held points
   alone: code 0 at three pad voltages, each group alone at two, code 255
   into the load and the AC point at code 128, each a DC solution at reltol
   1e-6 (the AC point at 1e-4). Each DC analysis starts from all nodes at
   zero and dynamic gmin stepping finds the point (12 to 15 passes a run).
   ngspice's last fallback, a transient operating point that leaves the
   latches wherever it stopped, is switched off (``optran 1 1 1 0 10u 0``),
   and every point's twelve pairs of switch gates must sit within 10 % of
   AVDD of the rails that its lines ask for. The fit equals the model
   bench's to the last digit at tt, sample 1. The compiled model then runs
   at the same group points and at code 255, model_fullscale reads
   ``fit.fullscale_ma``, and the model-fit fault aims at the new row
   model_group_error (``fit.group_error_lsb``, at most 0.005 LSB of
   3.922 uA). The spectrum bench takes the same characterisation, and the
   model bench keeps its staircase and its rows.

   ``taskset -c 6,7 signoff sim signoff/jundac.toml fit --corner tt
   --samples 2 -j 1`` on commit 9fa9989 took 30 s and 33 s a run, against
   215 s and 203 s for the model bench of commit 60ef919 under the same
   command, both with the machine's load average near 7. With the fault on
   the fit, model_group_error read 0.025 to 0.041 LSB at the five samples
   (0.12e-6 to 0.16e-6 LSB without it), and with the bias reference fault
   model_fullscale read 1.141 and 1.142 mA at samples 1 and 2. These
   figures come from the model fitted to the extracted blocks' transistors.

Fix
   The clean-clone ``.ci/run`` of commit 56b3689 (8 cores, empty HOME) took
   22.6 minutes (1,358 s) and 153 CPU-minutes, within the specification's
   30 minutes. The spec took 1,144 s and the faults 94 s: iref_switch 93 s,
   model_fit 73 s, bias_reference 66 s and decoder_ge 11 s, each on two
   cores. Both fit-bench faults failed their rows at all five samples
   (model_group_error 0.025 to 0.041 LSB; model_fullscale 1.141 to
   1.145 mA). Eight linearity runs at once took 95 s each, against 163 s at
   e767a97, with the ramp of doc/failures/linearity_sweep.rst. Every DAC
   bench of this run simulates the six extracted blocks, and the fit rows
   compare the fitted model with them. The README gives each bench's time
   from this run.

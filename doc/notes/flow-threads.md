# flow: eight threads made global placement twenty times slower on a small block

**Symptom.** `flow/run_flow.sh tf_convert` with NUM_CORES = 8 (nproc) took 100 s of wall time
and 297 CPU-seconds; the steps 3_1 and 3_3 (global placement) took 31 and 22 s for 128 cells,
at 365 % and 541 % CPU. The same run with 2 threads took 51 s and 55 CPU-seconds, 3_1 and 3_3
about 1 s each, and gave the same figures to the last digit (setup 12.7357 ns, hold 0.1424 ns,
0 violations, 107 cells, 1522.7 um2).
**Cause (probable, not measured further).** The placer's threads share a few hundred objects
and wait for each other; on a machine that other jobs were loading (load average 2.5 to 4) the
waiting cost more than the work.
**Fix.** None needed in the flow: inside CI or a sign-off run the script uses at most 2 threads
(signoff books one core for the bench and sets OMP_NUM_THREADS = 1, which nproc follows, so the
bench runs on one thread). By hand, `NUM_CORES=2 make flow` is the quicker choice for this
block.

**Runs that showed it.** `flow/run_flow.sh tf_convert` at 8 threads and with CI=true (2
threads), on commit 40f0b31's flow files.

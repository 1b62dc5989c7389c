Bench timing
============

CPU time of one run of each bench at tt, one thread, from the runs made while designing. Where a run failed, the
time is that of the failing run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - CPU a run
     - Source
   * - seu
     - two-row slice, 32 cells
     - about 21 s
     - signoff sim, tt
   * - sa_offset
     - four amplifiers with data-line slices, controller
     - 62 to 124 s
     - signoff sim at tt, and its deck by hand at ss_cold and ff_hot
   * - model
     - column, cell and amplifier block runs, Python model
     - 35 to 44 s
     - signoff sim, each corner
   * - macro_read
     - whole macro, 17 cycles
     - 224 s of analysis, reads failing
     - signoff sim, tt
   * - column_mc
     - one column with its own column circuits, control, decoder and sense timing, 20 cycles
     - 186 s at tt and 221 s at ss_cold, both at 1.5 V (see below)
     - its deck by hand, from signoff sim at each corner, no mismatch
   * - macro_function
     - whole macro, 82 cycles
     - not completed in a design run
     - none
   * - ctrl_bench, ctrl_flow
     - controller in Icarus; OpenROAD flow
     - seconds; 78 s wall on 2 threads
     - signoff sim and flow/run.sh

The operating point of the whole macro with gmin at 1e-15 had not converged after 7 minutes, so the macro and
column benches start from their initial conditions.

Column bench
------------

The column bench holds column 0 with its precharge and mux slice, the three other slices of its data line with
their precharge, one write driver, one amplifier and its output latch, the control block, the row decoder, the
sense timing, and wl_drivers for rows 0 and 15 and for the held rows. That is about 1,600 transistors and 9,800
circuit equations, and the run covers 20 cycles: two of reset, seven of calibration and eleven accesses. It
stops at the last check of Q.

We ran the deck that `signoff sim` writes by hand under `/usr/bin/time`, with `.options acct` added, while other
simulations kept the machine at a load of 5 to 7. The CPU time of the same deck moved by up to 1.8 times with the
load, so the iteration count is the better measure between settings.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
     - Time points (accepted)
     - Iterations
     - Peak memory
   * - tt, 1.5 V, no mismatch
     - 186 s
     - 8,611 (6,106)
     - 35,975
     - 1.19 GB
   * - ss_cold, 1.5 V, no mismatch
     - 221 s
     - 9,048 (6,450)
     - 38,644
     - 1.20 GB

In `signoff sim` with three runs at once, the analysis took 146 to 172 s a run over the six nominal runs (tt,
ss_cold and ff_hot at 1.5 and 1.35 V) and 146 to 227 s over the 16 mismatch runs at 1.5 V. This is two to four
times the planned 1.2 CPU minutes a run. The plan counted 400 transistors for this bench, and the control block
(651), the decoder (200) and the shared harness with its kit buffers (about 300) were not in that count.

Solver settings
~~~~~~~~~~~~~~~

The deck sets `xtrtol=2 chgtol=3e-15 bypass=1 nostepsizelimit`. The reference is the same deck with a maximum
step of 9.7 ps and trtol 1, which is what the d_cosim controller forces when xtrtol is not set. A maximum step of
exactly 10 ps stops at a clock edge (see the failure notes). Each row below compares the three figures, and the
worst of the six reads' own differential, WL to SAE delay and kickback, against the reference at the same corner.

.. list-table::
   :header-rows: 1

   * - Settings, ss_cold at 1.5 V
     - bl_diff_min_mv
     - wl_to_sae_ns
     - kickback_mv
     - Worst single read
     - Iterations
   * - reference, 9.7 ps and trtol 1
     - 993.9
     - 2.369
     - 158.7
     -
     - 143,276
   * - no settings, so a 0.25 ns step limit from the tran line and trtol 1
     - +0.08 %
     - +0.11 %
     - +0.86 %
     - 2.6 %
     - not recorded
   * - bypass, trtol 1, no step limit
     - +0.67 %
     - +0.24 %
     - +0.62 %
     - 3.0 %
     - 34,075
   * - xtrtol 3, bypass, no step limit
     - +1.28 %
     - +0.51 %
     - +2.03 %
     - 20 %
     - 22,255
   * - xtrtol 7, bypass, no step limit
     - +0.11 %
     - -5.65 %
     - +4.79 %
     - 48 %
     - 16,614
   * - xtrtol 2, chgtol 3e-15, bypass, no step limit (chosen)
     - +0.93 %
     - +0.78 %
     - +0.31 %
     - 1.6 %
     - 38,644
   * - xtrtol 3, chgtol 1e-16, bypass, no step limit
     - +0.32 %
     - +0.08 %
     - -0.40 %
     - 0.6 %
     - 69,630

At ff_hot and 1.5 V the reference gives 1475.6 mV, 1.341 ns and 190.1 mV, and the chosen settings move them by
+0.05 %, +0.42 % and +0.69 %, with 1.0 % on the worst single read.

The smallest differential hides most of the error of the coarse settings, because it is the least of six reads
and the reads that move most are not always the least. With mismatch the least read changes, so the settings
were chosen on the worst single read.

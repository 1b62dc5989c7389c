Bench timing
============

Every ngspice run here uses one thread. The macro benches hold about 4 GB each, the other benches 0.6 to 1.4 GB.
CPU times below are user seconds of single runs made while designing, with four to nine other runs sharing the
eight cores, so the same deck can vary by up to 40 % from run to run. Time points and iterations, printed with
``.options acct``, do not vary.

Solver settings
---------------

Any XSPICE device (d_cosim, the bridges) makes ngspice drop trtol from 7 to 1 for the whole circuit. We checked
which settings keep the timing against a tight reference: the periphery bench (benches/periphery.sp, control,
decoder, row drivers, mux and write drivers, no XSPICE device) at tt with a 10 ps maximum step and trtol 1. The
table gives the largest and the mean deviation over its 20 delays longer than 0.3 ns. The transient step of the
macro decks is 0.25 ns, which is also their maximum step.

.. list-table::
   :header-rows: 1

   * - Setting
     - Largest deviation
     - Mean deviation
     - CPU
   * - trtol 1, 40 ps step
     - 2.4 %
     - 0.87 %
     - 116 s
   * - trtol 1, 0.25 ns step (the macro decks as they run)
     - 1.8 %
     - 0.84 %
     - 75 to 106 s
   * - trtol 1, 0.25 ns step, bypass
     - 1.7 %
     - 0.88 %
     - 72 s
   * - trtol 1, 1 ns step
     - 1.7 %
     - 0.79 %
     - 98 s
   * - trtol 1, Gear integration
     - 2.0 %
     - 0.51 %
     - 116 s
   * - trtol 2, 0.25 ns step
     - 6.2 %
     - 2.05 %
     - 96 s
   * - trtol 3, 0.25 ns step
     - 4.7 %
     - 2.34 %
     - 91 s
   * - trtol 7, 40 ps step
     - 4.9 %
     - 2.03 %
     - 94 s
   * - trtol 7, 0.25 ns step (``xtrtol=7`` with XSPICE)
     - 17.3 %
     - 5.70 %
     - 46 s

Any trtol above 1 moves some delay by more than 2 %, so no bench raises it. Bypass, which skips the model
evaluation of a device whose terminal voltages have not moved, keeps the delays where they were and is set on
the macro decks. On the first 130 ns of macro_read at ff_hot (reset, calibration and the first accesses) it cut
the analysis from 175 s to 144 s with the same 8,400 iterations, because most of the array is idle in any cycle.
Looser Newton tolerances (vntol 1e-5, abstol 1e-10) saved 5 % of the iterations and nothing in time, and a 1 ns
maximum step took 11,656 iterations against 8,510, so it ran longer.

Bench runs
----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Corner
     - Cycles
     - CPU a run
     - Source
   * - macro_read
     - whole macro with the controller
     - tt
     - 17
     - 835 s, 2.84 ns access
     - signoff sim, no bypass
   * - macro_read
     - whole macro with the controller
     - ff_hot
     - 17
     - 647 s, 2.20 ns access
     - signoff sim, no bypass
   * - macro_read, first 130 ns
     - whole macro with the controller
     - ff_hot
     - 5
     - 175 s, 2,041 time points (474 rejected), 8,510 iterations
     - ngspice on the generated deck, acct
   * - seu
     - two-row slice, 32 cells
     - tt
     - short
     - about 21 s
     - signoff sim
   * - sa_offset
     - four amplifiers with data-line slices, controller
     - tt
     - 40
     - 62 to 124 s
     - signoff sim at tt, and its deck at ss_cold and ff_hot
   * - model
     - column, cell and amplifier block runs, Python model
     - each
     - 
     - 35 to 44 s
     - signoff sim
   * - column_mc
     - one column with its own column circuits, control, decoder and sense timing, 20 cycles
     - 
     - 20
     - 186 s at tt and 221 s at ss_cold, both at 1.5 V (see below)
     - its deck by hand, from signoff sim at each corner, no mismatch
   * - macro_function
     - whole macro with the controller
     - ss_cold
     - 88
     - 2,881 s, 0 bit errors
     - signoff sim, bypass
   * - macro_function
     - whole macro with the controller
     - ff_hot
     - 88
     - 3,208 s, 0 bit errors
     - signoff sim, bypass
   * - macro_function
     - whole macro with the controller
     - tt
     - 88
     - over 3,600 s, stopped by its 60-minute limit
     - signoff sim, no bypass
   * - macro_function
     - whole macro with the controller
     - tt
     - 88
     - 2,961 s, 0 bit errors
     - signoff sim, bypass
   * - macro_read
     - whole macro with the controller
     - tt
     - 17
     - 586 s, 2.84 ns access
     - signoff sim, bypass
   * - macro_read
     - whole macro with the controller
     - ss_cold
     - 17
     - 697 s, 6.13 ns access
     - signoff sim, no bypass
   * - seu in signoff/core.toml
     - two-row slice of 32 extracted cells
     - tt
     - short
     - about 23 s wall
     - signoff sim
   * - column_read
     - extracted column, precharge, mux group, amplifier, latch, 40 ns
     - tt, ss_cold
     - 
     - 17 s wall at tt, 21 s at ss_cold
     - signoff sim
   * - ctrl_bench, ctrl_flow
     - controller in Icarus, OpenROAD flow
     - 
     - 
     - seconds, 78 s wall on 2 threads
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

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
     - periphery and one column, 22 cycles
     - 152 s with the periphery dead; more than 11 minutes once it ran normally, not finished
     - signoff sim, tt, 1.5 V, no mismatch
   * - macro_function
     - whole macro, 82 cycles
     - not completed in a design run
     - none
   * - seu in signoff/core.toml
     - two-row slice of 32 extracted cells
     - about 23 s wall
     - signoff sim, tt
   * - column_read
     - extracted column, precharge, mux group, amplifier, latch, 40 ns
     - 17 s wall at tt, 21 s at ss_cold
     - signoff sim
   * - ctrl_bench, ctrl_flow
     - controller in Icarus; OpenROAD flow
     - seconds; 78 s wall on 2 threads
     - signoff sim and flow/run.sh

The operating point of the whole macro with gmin at 1e-15 had not converged after 7 minutes, so the macro and
column benches start from their initial conditions.

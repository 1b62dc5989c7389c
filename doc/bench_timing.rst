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

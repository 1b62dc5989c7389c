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
     - one column with its own column circuits, control, decoder and sense timing, 15 cycles
     - ss_cold, 1.5 V
     - 15
     - 188 to 210 s over eight mismatch samples (see below)
     - signoff sim, three at once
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

Function run
------------

macro_function is the longest bench in CI, and since read access and supply current moved onto it it is the only
run of the whole macro there. Its pattern keeps the 88 cycles it had before: two cycles of reset, seven of
calibration, 75 accesses, three forced restores and one closing cycle. The accesses are
the 16 checkerboard writes, one idle cycle for an idle restore, 16 reads, the inverse pass (each row's inverse
written and read back in the next cycle, from row 15 down, 32 cycles) and the ten accesses of the two masked
writes. The 33 timed reads and the 32 metered cycles are ngspice measures, evaluated after the transient on the
saved CLK, Q and supply meter vectors.

The three runs below are ``signoff sim signoff/sram.toml macro_function`` at commit 84666a5 on the extracted array,
started together with load 7 to 11 on the eight cores. CPU is the user time of the whole signoff sim.

.. list-table::
   :header-rows: 1

   * - Corner
     - access_ns
     - idd_ua
     - Bit errors
     - Analysis time
     - CPU
     - Time points (accepted)
     - Iterations
     - Peak memory
   * - tt
     - 2.093
     - 130.8
     - 0
     - 4,154 s
     - 4,116 s
     - 34,662 (26,900)
     - 173,072
     - 4.02 GB
   * - ss_cold
     - 4.462
     - 104.1
     - 0
     - 3,689 s
     - 3,646 s
     - 34,595 (26,234)
     - 148,296
     - 4.02 GB
   * - ff_hot
     - 1.638
     - 152.5
     - 0
     - 3,911 s
     - 3,870 s
     - 33,972 (26,299)
     - 161,419
     - 4.02 GB

The slowest bit was Q1 in the inverse read of row 14 at tt, Q0 in the inverse read of row 5 at ss_cold and Q2 in
the masked read of word 10.2 at ff_hot. Over the 130 timed bit edges of a run the spread is small: 0.10 ns at tt,
0.29 ns at ss_cold and 0.07 ns at ff_hot. The slowest run, tt, took 4,154 s of analysis, at the top of the 3,600
to 4,150 s that the previous pattern of the same 88 cycles took in CI. We did not run the previous pattern on
this machine, so its time points are not known and the two cannot be compared more closely.

macro_read now runs only for the datasheet's read plot, from its own configuration (``signoff sim
doc/read_plot.toml macro_read --corner tt``, commit 25205a4, extracted array). Its stimulus carries the same
generated clock-to-Q measures, and over its three timed reads they gave 2.080 ns, the access that its own last-read
measures give, in 641 s of analysis.

Column bench
------------

The column bench holds column 0 with its precharge and mux slice, the three other slices of its data line with
their precharge, one write driver, one amplifier and its output latch, the control block, the row decoder, the
sense timing, and wl_drivers for rows 0 and 15 and for the held rows. It takes the supply, clock and controller from the
harness part that the macro benches share (``benches/harness_controller.inc``), without the kit buffers on the
trim outputs of amplifiers 1 to 3, which drive nothing here, and ties the three absent amplifiers' outputs low
with kit tie cells. That is about 1,709 transistors, of which the control block has 846, the column 224 and the decoder 200.

The run is 15 cycles. Reset is a pulse before the first clock edge, so the controller's seven cycles of
calibration start at 5 ns, and the eight accesses follow from 180 ns: a write of 1 to word 15.0 and its read, a
write to word 15.1 (a half-select of the cell holding 1), a write of 0 and its read, a write to word 15.2 (a
half-select holding 0), and a write of 1 to word 0.0 and its read. The cell is checked at the end of every
write, and the run stops at the last check of Q, at 380 ns.

Where the time goes
~~~~~~~~~~~~~~~~~~~

We cut the previous deck (two reset cycles, seven of calibration and eleven accesses, 505 ns) at ss_cold and
1.5 V into stretches with ``.options acct``. Every cycle costs about the same, whatever it does, because each
clock edge sets the control block's 16 flops, its window gates and delay cells and the sense timing moving. The
restore of the held rows, which ends at 15 ns, costs about 25 time points.

.. list-table::
   :header-rows: 1

   * - Stretch of the previous deck
     - Cycles
     - Time points (accepted)
     - Iterations
   * - 0 to 55 ns, reset and the hold restore
     - 2
     - 742 (544)
     - 3,148
   * - 55 to 230 ns, calibration
     - 7
     - 3,157 (2,223)
     - 13,508
   * - 230 to 505 ns, accesses
     - 11
     - 5,149 (3,683)
     - about 22,000

The shorter run drops the reset cycles, the reads that followed each half-select and the last read of word
15.0. Those reads never gave the least differential or the shortest WL to SAE time (970 and 991 mV against 804
mV at ss_cold), and the largest kickback of a read after a half-select was within 1 % of the largest of a read
after a write.

Each attempt below ran the deck that ``signoff sim`` writes, by hand at ss_cold and 1.5 V with no mismatch and
chgtol at 3e-15, three at once while the machine's load was 7 to 10. The CPU time of one iteration moved from
5.7 to 9.1 ms with that load, so the iteration count is the measure to compare. The last row is the deck as it
is committed, with chgtol at 2e-15 (see below).

.. list-table::
   :header-rows: 1

   * - Deck
     - Iterations
     - Time points (accepted)
     - Analysis CPU
     - Kept
   * - previous deck, 20 cycles, 1,811 transistors
     - 38,644
     - 9,048 (6,450)
     - 221 to 298 s
     -
   * - 15 cycles, own harness, 1,709 transistors
     - 29,860
     - 7,020 (5,009)
     - 195 to 273 s
     - with a tighter chgtol
   * - same, decoder cut to the gates of rows 0 and 15
     - 29,897
     - 7,048 (5,024)
     - 171 s
     - no
   * - same, stimulus pins without their kit buffers
     - 29,472
     - 6,955 (4,956)
     - 170 s
     - no
   * - same, reltol 2e-3
     - 21,989
     - 4,813 (3,519)
     - 150 s
     - no, least differential +5.3 %
   * - same, Gear integration
     - 42,804
     - 11,047 (7,600)
     - 340 s
     - no
   * - same, newtrunc
     - 29,860
     - 7,020 (5,009)
     - 274 s
     - no, no effect
   * - 15 cycles, chgtol 2e-15
     - 34,159
     - 8,373 (5,871)
     - 147 s
     - yes

A run still takes 3 to 4 CPU minutes at ss_cold, against the 1 minute that the plan gave it. The two cuts of
devices leave the iterations as they were and remove 8 % and 6 % of the transistors, so they can save at most
that much, and neither was kept: the first needs a copy of the decoder's gates in the bench, and the second
changes the edges that reach the control block's flops. The iterations of one cycle are set by its clock edges,
and the control block, half the deck, is needed in every cycle.

Mismatch runs
~~~~~~~~~~~~~

The committed deck, run with ``signoff sim signoff/sram.toml column_mc`` at 1.5 V with ``--samples 8`` on the
extracted column (ss_cold with ``-j 3``, ff_hot with ``-j 2``), and the nominal run at ss_cold and 1.35 V. Each
run peaked at 1.13 GB.

.. list-table::
   :header-rows: 1

   * - Runs
     - Failures
     - bl_diff_min_mv
     - wl_to_sae_ns
     - kickback_mv (share)
     - Analysis CPU a run
     - Wall time
   * - ss_cold, 1.5 V, samples 1 to 8
     - 0 in each
     - 217.1 to 652.4
     - 2.202 to 2.347
     - 131.9 to 136.8 (20 to 63 %)
     - 134 to 168 s
     - 7 min 43 s for the eight
   * - ff_hot, 1.5 V, samples 1 to 8
     - 0 in each
     - 1,290 to 1,413
     - 1.245 to 1.307
     - 161.1 to 165.5 (11 to 13 %)
     - 122 to 193 s
     - 10 min 39 s for the eight
   * - ss_cold, 1.5 V, samples 1 to 40, ``-j 3``
     - 0 in each
     - 217.1 to 687.3
     - 2.202 to 2.366
     - 131.1 to 138.6 (20 to 63 %)
     - 112 to 174 s
     - 32 min for the forty
   * - ss_cold, 1.35 V, nominal
     - 2
     - 93.7
     - 4.430
     - 120.9 (129 %)
     - 118 s
     - 2 min 4 s

The two failures at 1.35 V are the cell checks after the writes of 1 (see the failure notes). The bench's limit in
signoff/sram.toml is 15 minutes a run, about three times the slowest run we have seen on a loaded machine.

Solver settings
~~~~~~~~~~~~~~~

The settings were first chosen on the previous deck, with two reset cycles, eleven accesses and the schematic
estimates of the row and bitline loads (the second table below). On the present deck we ran the reference again,
the nominal run at ss_cold and 1.5 V with a 9.7 ps maximum step, trtol 1 and no bypass. It took 107,252
iterations at 39,465 time points, 832 s of analysis and 1.13 GB. There chgtol at 3e-15 moved the differential of
the read of 0 by 2.1 %, so the deck now sets 2e-15, at 14 % more iterations.

.. list-table::
   :header-rows: 1

   * - Settings, present deck, ss_cold at 1.5 V
     - bl_diff_min_mv
     - wl_to_sae_ns
     - kickback_mv
     - Worst single read
     - Iterations
     - Analysis CPU
   * - reference, 9.7 ps, trtol 1, no bypass
     - 615.8
     - 2.287
     - 134.8
     -
     - 107,252
     - 832 s
   * - xtrtol 2, chgtol 3e-15, bypass, no step limit
     - -0.50 %
     - +0.61 %
     - +0.17 %
     - 2.1 %
     - 29,860
     - 273 s
   * - xtrtol 2, chgtol 2e-15, bypass, no step limit (chosen)
     - +1.03 %
     - +0.54 %
     - +0.11 %
     - 1.4 %
     - 34,159
     - 147 s
   * - xtrtol 2, chgtol 1e-15, bypass, no step limit
     - -0.29 %
     - +0.05 %
     - +0.04 %
     - 1.7 %
     - 40,018
     - 198 s

Every run peaked at 1.13 GB. The CPU times come from runs made at different loads and compare poorly.

On the previous deck, the reference was the same deck with a maximum step of 9.7 ps and trtol 1, which is what
the d_cosim controller forces when xtrtol is not set. A maximum step of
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

With the shared harness part in place of the bench's own copy, the nominal run at ss_cold and 1.5 V gave the
same figures to the last printed digit (211.8 mV, 0.754 ns, 4.73 % kickback, 0 failures) in 77 s of analysis
(``signoff sim`` on a copy of the configuration with a 15-minute limit, machine otherwise idle).

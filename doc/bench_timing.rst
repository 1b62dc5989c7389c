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
     - four amplifiers with data-line slices, control back end, controller
     - ss_cold, ff_hot
     - 28
     - 101 to 154 s (see below)
     - signoff sim, two at once
   * - model
     - column, cell and amplifier block runs, Python model
     - each
     - 
     - 35 to 44 s
     - signoff sim
   * - column_mc
     - column 1 between its neighbours, the control's back end, row drivers and sense timing
     - ss_cold, 1.5 V
     - 15
     - 67 to 89 s of analysis over eight mismatch samples (see below)
     - signoff sim, two at once
   * - column_strike
     - the column_mc circuit with eight 100 fC strikes
     - ss_cold, 1.5 V
     - 32
     - 235 to 344 s of analysis over ten mismatch samples before the cut-off hold, 277 to 302 s with it
     - signoff sim, three at once, then eight at once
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
run of the whole macro there. Its pattern takes 86 cycles: two cycles of reset, seven of calibration, 75
accesses, one forced restore and one closing cycle. The accesses are
the 16 checkerboard writes, one idle cycle for an idle restore, 16 reads, the inverse pass (each row's inverse
written and read back in the next cycle, from row 15 down, 32 cycles) and the ten accesses of the two masked
writes. The 33 timed reads and the 32 metered cycles are ngspice measures, evaluated after the transient on the
saved CLK, Q and supply meter vectors.

The controller takes seven cycles to calibrate, and the restore interval of 512 cycles puts one idle and one
forced restore in the run's 86 cycles. The three runs below are an earlier 88-cycle pattern (an earlier
controller's seven cycles of calibration, three forced restores), ``signoff sim signoff/sram.toml
macro_function`` at commit 84666a5 on the extracted array, started together with load 7 to 11 on the eight cores.
CPU is the user time of the whole signoff sim.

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

Solver settings of the function run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We chose the function run's solver settings on a short copy of its pattern: pattern 0 of tb/macro_cpu.sv cut to
rows 0 and 1, generated by tb/stimulus.sv with the same restore interval and played into the same deck and initial
state. It runs 25 cycles (630 ns): reset and calibration, the checkerboard writes of words 0.0 and 1.1, an idle
cycle, their reads, the inverse of each written and read back in the next cycle (four metered cycles), and the
masked write of word 5.1 with its read. The copy lived in a run folder and is not committed. The decks are the ones
``signoff sim`` writes for main 8d19a60 at tt (extracted array), run by hand with ngspice, signoff's start-up file
and ``.options acct``, three at a time beside other runs on the machine.

.. list-table::
   :header-rows: 1

   * - Settings beside klu, gmin 1e-15 and bypass
     - Time points (rejected)
     - Iterations
     - Analysis
   * - trtol 1, 0.25 ns maximum step (the deck before)
     - 9,442 (2,103)
     - 40,037
     - 935 s
   * - trtol 1, nostepsizelimit (committed)
     - 7,827 (2,121)
     - 36,236
     - 831 s
   * - xtrtol 2, nostepsizelimit
     - 5,741 (1,438)
     - 33,741
     - 754 s
   * - xtrtol 2, chgtol 2e-15, nostepsizelimit (the column bench's)
     - more accepted points than the deck before over the first 350 ns, stopped there
     -
     -
   * - reference: trtol 1, 9.7 ps maximum step
     - 52,672 accepted points to 507 ns
     -
     - 72 minutes of wall time to 507 ns

The reference first ran with a maximum step of exactly 10 ps and stopped with "timestep too small" at 67.5 ns, a
falling clock edge, where the step grid met the clock's breakpoint. With 9.7 ps it runs through.

We compared each setting with the reference on the figures that the function run judges, from the saved waveforms:
every clock-to-Q of a timed read (CLK at half supply to each Q bit at half supply), the differential at SAE of
every read on the data lines and on the read column's bitlines, CLK to SAE, and the supply current averaged over
the metered cycles. The reference had reached 507 ns when we stopped it, so the comparison covers calibration, the reads of words 0.0 and
1.1 and the inverse read of word 1.1 (the first two timed reads), and the first two of the four metered cycles.

.. list-table::
   :header-rows: 1

   * - Figure, worst over the reads
     - Deck before
     - nostepsizelimit
     - xtrtol 2
   * - Clock-to-Q, the two timed reads (8 bits)
     - +0.53 %
     - +0.50 %
     - +1.38 %
   * - Differential at SAE, data lines
     - +1.67 %
     - +1.43 %
     - +5.86 %
   * - Differential at SAE, read column's bitlines
     - +1.41 %
     - +1.26 %
     - +4.97 %
   * - CLK to SAE, reads
     - +0.60 %
     - +0.62 %
     - +2.26 %
   * - CLK to SAE, calibration cycles
     - +0.86 %
     - +0.86 %
     - +2.83 %
   * - Supply current, first two metered cycles
     - +0.52 %
     - +0.27 %
     - +0.09 %

The deck before and the committed setting sit within 0.7 % of each other on every judged figure. Both keep
clock-to-Q and the supply current within 1 % of the reference, and both read the differential at SAE up to 1.4 to
1.7 % high, above the 1 % we aimed at. The 0.25 ns limit had the same error, so it comes from trtol 1 at the
macro's own step and not from the new setting. A trtol of 2 cuts more iterations (122,056 on the whole run at tt
below, against 174,306 for the earlier design in CI) but moves SAE and the differential by several percent, so we
left it out.

Whole runs of the new design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With precharge split into PRE_N0 to PRE_N3 and ACC closing at SAE in reads (main 8d19a60), the whole function run
was made with ``signoff sim signoff/sram.toml macro_function --corner tt`` and ``--corner ff_hot`` on the extracted
array, two at a time beside the reference run. These runs used xtrtol 2 with nostepsizelimit, the candidate that
was ahead when they had to start, so their access and current figures carry its error (about 1 % on clock-to-Q at
tt in the short runs), and their cost is that of xtrtol 2, not of the committed setting.

.. list-table::
   :header-rows: 1

   * - Corner
     - bit_errors
     - access_ns
     - idd_ua
     - Analysis
     - Time points (rejected)
     - Iterations
     - Peak memory
   * - tt
     - 0
     - 2.130
     - 144.4
     - 2,775 s
     - 21,451 (5,374)
     - 122,056
     - 4.02 GB
   * - ff_hot
     - 0
     - 1.673
     - 166.6
     - 2,392 s
     - 20,270 (4,852)
     - 102,556
     - 4.02 GB

ss_cold was not run whole with the new design.

In the clean-clone CI run of commit 1c364a9, eight jobs at once, the function runs without a step-size limit
took 4,904 s at tt (219,056 iterations over 32,108 time points, 8,772 rejected), 3,536 s at ss_cold (141,212
iterations) and 3,642 s at ff_hot (142,999). At tt the run needed 9.4 iterations an accepted time point against
6.2 at ss_cold and 6.3 in the tt run of commit 9205c78 with the limit, and that one run set CI's wall time at 84.7
minutes. The decks therefore keep the 0.25 ns limit again, as in that earlier CI run (3,832 s at tt). The final
commit's decks were not run whole with it.

Column bench
------------

The column bench holds column 1 of the array in transistors with mismatch: the extracted column, the precharge
and mux slices of its data line, the write driver, the amplifier with its trim, the output latch, the wl_drivers
of rows 0 and 15 and of the held rows, the sense timing, and the back end of the control (``control_back``: the
clock buffer, the replica path and the strobe window, WL_EN, SENSE, ACC, CUT, PRE_N, the column selects and the
write window). The front end of the control (its input flops, the accept logic and the row address) and the
decoder's predecode are ideal sources through kit buffers, written by tb/stimulus.sv from the same run of the
controller and processor in Icarus. They change at the clock edge and settle within 0.33 ns of it at ff_hot,
where the replica path opens the window 0.79 to 0.81 ns after the edge (1.4 ns at ss_cold), so every strobe
still starts from the window. The final decoder gates of rows 0
and 15 stay in transistors. The controller still trims amplifier 0 from the bench's own output, and the bench
checks READY and CAL in every cycle against the Icarus run, so a controller that parts from the sources fails
the run.

Column 1 lies between columns 0 and 2. In the array BLB0 runs beside BL1 and BLB1 beside BL2, with 9.73 fF
between each pair in the extraction, against 22.8 fF for the whole of BL1. The bench keeps both couplings, and
gives each neighbour a bitline pair, its precharge and mux slice, and one cell in each accessed row. The lone
extracted column puts 7.15 fF (BL) and 3.51 fF (BLB) more to ground than an inner column, which negative
capacitors take out again. The neighbour cells take WLC and WLB from the held rows, so the restore at the start
leaves their secondaries at a written cell's levels, though with mismatch some settle the other way instead (see
the failure notes). In row 15 both neighbours hold 1 and in row 0 both hold 0,
so in every judged read the neighbour cell beside the high bitline pulls on its line while WL is open. A read
releases only the selected column's precharge, so the neighbour's own precharge holds that line. The bench
prints how far the two lines beside the read pair (BLB0 and BL2) have sagged below the supply at SAE, the larger
of the two over the four judged reads, as ``neighbour_sag_mv``. After SAE the amplifier drags the low bitline
through the closing mux slice and its neighbour follows by coupling, up to 250 mV in some samples at ss_cold, but
the decision is made by then, so that later sag is not counted.

The run is 15 cycles: seven of calibration from 5 ns, then from 180 ns a write of 1 to word 15.1 and its read, a
write of 1 to word 15.0 (a half-select of the cell holding 1, with the write driver pulling BLB0 low beside BL1)
and the read of word 15.1, a write of 0 to word 0.1 and its read, and a write of 0 to word 0.2 (a half-select
holding 0, with BL2 pulled low beside BLB1) and the read of word 0.1. The cell is checked at the end of every
write, and the run stops at the last check of Q, at 380 ns.

Cost
~~~~

A run's cost is set by its iterations. Each cycle's time points come from the edges of the strobes, the
precharge and the amplifier, and the bench keeps all of them, with seven of its 15 cycles in calibration,
one dummy read for each of the five decisions and the cycles around them. The generated deck has 1,089
transistors, of which the control's back end holds 368, the extracted column 224 and the amplifier 87.

We cut the iterations with the solver's truncation tolerance for the d_cosim deck (xtrtol 4 in place of 2). The
table gives the nominal run at ss_cold and 1.5 V for each setting we tried. The runs are the deck that
``signoff sim`` writes, run by hand with signoff's start-up file and ``.options acct``, three at a time with the
machine's load at 6 to 7 from other runs, so their analysis times compare poorly.

.. list-table::
   :header-rows: 1

   * - Settings
     - Iterations
     - Time points, accepted and rejected
     - Analysis
   * - xtrtol 2, chgtol 2e-15, bypass, no step limit (before)
     - 38,203
     - 6,698 and 2,783
     - 106 s
   * - xtrtol 4, the rest as before (chosen)
     - 29,567
     - 4,830 and 1,898
     - 87 s
   * - xtrtol 5
     - 27,153
     - 4,323 and 1,702
     - 57 s
   * - xtrtol 7
     - 22,502
     - 3,515 and 1,176
     - 66 s
   * - xtrtol 7, chgtol 1e-15
     - 26,964
     - 4,451 and 1,674
     - 54 s
   * - xtrtol 2, vntol 1e-5, abstol 1e-10
     - 37,094
     - 6,687 and 2,817
     - 67 s
   * - xtrtol 2, itl4 40
     - 38,203
     - 6,698 and 2,783
     - 117 s
   * - xtrtol 4, gear
     - 42,428
     - 7,405 and 3,188
     - 104 s

xtrtol 4 saves 23 % of the iterations. xtrtol 5 and 7 save more, but moved the kickback by +18 % and -8 %
against the settings before, which is why we stopped at 4 (see the solver settings below). Looser Newton
tolerances and a higher iteration limit a step left the iterations where they were, so the rejected steps are
rejected for truncation error, not for convergence.

The 40 mismatch samples at ss_cold and 1.5 V took 51 to 93 s of ngspice time a run (mean 70 s), three at once
in ``signoff sim`` with the machine's load near 7.5. That is over the 45 s asked for, and we had no quiet core
to measure on. Without signoff's start-up file the Icarus thread of d_cosim spins at about 75 % of a core beside
ngspice, so hand runs must set HOME to the run's ``spice`` folder (see the failure notes).

Check against the previous settings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The nominal runs at 1.5 V with the settings before and after, each against the same deck with a 9.7 ps maximum
step, trtol 1 and no bypass (the reference, 142,110 iterations and 481 s of analysis at ss_cold). All are hand
runs of the decks that ``signoff sim`` writes from this branch, with the periphery in schematic and the column
extracted.

.. list-table::
   :header-rows: 1

   * - Corner, 1.5 V
     - Figure
     - Reference
     - xtrtol 2 (before)
     - xtrtol 4 (now)
     - Now against before
   * - ss_cold
     - bl_diff_min_mv
     - 243.1
     - 243.3
     - 242.9
     - -0.18 %
   * - ss_cold
     - wl_to_sae_ns
     - 0.937
     - 0.938
     - 0.937
     - -0.15 %
   * - ss_cold
     - kickback_mv
     - 11.06
     - 11.22
     - 11.37
     - +1.39 %
   * - ff_hot
     - bl_diff_min_mv
     - 668.0
     - 670.3
     - 677.8
     - +1.11 %
   * - ff_hot
     - wl_to_sae_ns
     - 0.496
     - 0.497
     - 0.500
     - +0.65 %
   * - ff_hot
     - kickback_mv
     - 33.44
     - 33.45
     - 33.10
     - -1.03 %

Against the reference, xtrtol 4 moves the three figures by at most 2.8 % (the kickback at ss_cold) and the
figures of any single read by at most 3.6 % (the kickback of one read, at both corners). The settings before
moved them by at most 1.4 % and 2.3 %.

Check against the full bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The full bench of main b4733f1 (column 0 at the array's edge, the whole control and decoder) was run without
mismatch at 1.5 V, and so was the critical column with ``neighbour=0`` (the couplings moved to ground, and column
1 given column 0's bitline loads) and ``row0_start=0``, playing build/stimulus/column_reference.inc, which is the
full bench's pattern moved to column 1. Both are the decks that ``signoff sim`` writes, run by hand with
signoff's start-up file.

.. list-table::
   :header-rows: 1

   * - Corner, 1.5 V
     - Figure
     - Full bench
     - Critical column, quiet
     - Change
   * - ss_cold
     - bl_diff_min_mv
     - 211.8
     - 207.0
     - -2.3 %
   * - ss_cold
     - wl_to_sae_ns
     - 0.754
     - 0.755
     - +0.1 %
   * - ss_cold
     - kickback_mv
     - 10.03
     - 10.07
     - +0.3 %
   * - ff_hot
     - bl_diff_min_mv
     - 558.4
     - 534.4
     - -4.3 %
   * - ff_hot
     - wl_to_sae_ns
     - 0.408
     - 0.402
     - -1.3 %
   * - ff_hot
     - kickback_mv
     - 36.1
     - 36.4
     - +0.8 %

The loads that stand for the missing front end were set against the full bench at ss_cold: CLK_B carries 17 fF
for the 19 flop clocks and WL_EN 27 fF for the other 14 final gates and their wire. At ff_hot WL and SAE then
come 14 to 20 ps early, and the differential is 4.3 % short, outside the 3 % asked for. A single inverter of the
flops' total width on CLK_B and one gate pair on WL_EN made ff_hot worse (-6.4 %, in a hand run without the
start-up file).

Mismatch samples
~~~~~~~~~~~~~~~~

The 40 samples of each row come from ``signoff sim signoff/sram.toml column_mc --corner CORNER --at vdd=VDD -j 3``
on this branch, with CI's seed, the periphery in schematic and the column extracted.

.. list-table::
   :header-rows: 1

   * - Corner and supply
     - Failures
     - Three least bl_diff_min_mv (sample)
     - Largest neighbour_sag_mv (sample)
     - ngspice time a run (least, mean, most)
   * - ss_cold, 1.5 V
     - 0
     - 126.0 (5), 139.0 (38), 146.2 (15)
     - 280.4 (39)
     - 51, 70 and 93 s
   * - ff_hot, 1.5 V
     - 0
     - 462.5 (35), 473.2 (9), 492.8 (37)
     - 289.3 (39)
     - 46, 62 and 75 s
   * - ss_cold, 1.35 V
     - 22, in 21 samples
     - 0.2 (20), 0.3 (13), 0.5 (31)
     - 223.3 (1)
     - 58, 76 and 104 s
   * - ff_hot, 1.35 V
     - 0
     - 421.4 (9), 421.5 (35), 455.2 (37)
     - 249.4 (4)
     - 47, 69 and 85 s

Every run finished. At 1.5 V no read, write or half-select failed at either corner. Sample 5 at ss_cold is one of
the eight whose neighbour cell settled the other way at the start (see the failure notes), so its 126.0 mV did
not stand.

The neighbours and held rows now start with their secondaries at half the supply, the precharge devices are 2 um
wide and the delay line ends in a clkdlybuf4s25. The same command at 1.5 V, eight runs at once, then gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Failures
     - Three least bl_diff_min_mv
     - Largest neighbour_sag_mv
     - ngspice time a run (least, mean, most)
   * - ss_cold, 1.5 V
     - 0
     - 87.2 (5), 153.1 (15), 176.7 (20)
     - 162.2
     - 81, 105 and 120 s (before the s25, same load)
   * - ff_hot, 1.5 V
     - 0
     - 551.3, 560.4, 600.5
     - 168.0
     - 52, 85 and 119 s

No neighbour turned over. The 87.2 mV read is the freshly written 0 of row 0, whose secondaries end the write
0.05 V apart, and it stands in the pending list for the write assist.

At ss_cold and 1.35 V every failure is a cell check of the written 1, which ends its write under half the supply
(the known miss of the write assist), and no read failed, though the least reads had under a millivolt at SAE.
At ff_hot and 1.35 V nothing failed, with at least 421.4 mV.

Solver settings
~~~~~~~~~~~~~~~

The critical column now has its own check against a tight reference (above). The history below is of the full
bench, whose settings the critical column kept until then.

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

Offset bench
------------

sa_offset holds the four sense amplifiers with their write drivers, output latches and data-line slices (the
precharge and mux slice of four columns each), the control block's back end, the sense timing and the
controller in d_cosim, 1,214 transistors in all. The control's front end (input flops, accept logic and
cycle-type gates) is ideal XSPICE logic through four buf_2 cells, where the whole control block made the deck
1,756 transistors. A run is 24 cycles: two in reset, seven of calibration, eight bisection steps before trim
and seven after it. The trim-step sweep and the second calibration, which no sign-off row judges, ran in every
nominal run and made it 584 to 737 s in the CI run of commit 9205c78. They now run only from ``make sa_trim``,
whose two runs took 507 s (ss_cold) and 434 s (ff_hot) with 52,009 and 44,458 time points on commit 6679a6a.

The figures below are ``signoff sim signoff/sram.toml sa_offset --corner ss_cold,ff_hot -j 2`` and the same
with ``--corner tt --samples 0``, on commit 43eaa5f, schematic, two runs at once with the machine's load at 6
to 8. The CPU is ngspice's own analysis time, and the time points and iterations are those ngspice prints at
the end of the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs
     - CPU a run
     - Time points
     - Iterations
   * - ss_cold
     - 10 samples
     - 106 to 154 s
     - 13,380 to 13,806
     - 54,984 to 56,983
   * - ff_hot
     - 10 samples
     - 101 to 130 s
     - 11,362 to 11,749
     - 44,464 to 46,187
   * - tt, ss_cold, ff_hot
     - nominal
     - 106 s, 121 s, 86 s
     - 12,278, 13,096, 11,273
     - 48,131, 53,494, 43,709

The old deck, with the whole control block, took 198 s of CPU for sample 8 at ss_cold (by hand with signoff's
start-up file, load near 13). The 23 runs above, 20 samples and three nominal runs of which the ff_hot one also
serves sa_offset_trimmed_nominal, took 2,736 s of analysis together, against 7,660 s in the CI run of commit
9205c78.

Against the old deck, without mismatch (old deck on commit 8d19a60 with the sweep and second calibration off,
new deck on commit 43eaa5f), both gave 11 calibration cycles and code 0 on every amplifier at ss_cold and
ff_hot. Every amplifier's offset came out -0.125 mV before and after trim in the old deck at both corners and in
the new deck at ss_cold, and +0.125 mV in the new deck at ff_hot, which is the same threshold within the last
bisection step. SAE fires 3.16 ns after CLK at ss_cold and 1.15 ns at ff_hot, 27 and 14 ps earlier than in the
old deck. The mismatch samples cannot be compared one to one, because the device count changed and with it the
draw each device gets for a given seed: sample 8 at ss_cold gave 6.625 mV before and 0.875 mV after trim in the
old deck and 1.625 and 1.125 mV in the new one.

Calibration at the falling edge and xtrtol 6
---------------------------------------------

The clean-clone CI run of commit 855e074 took 7,974 s and 1,006 CPU minutes, and the CI run after it was stopped
at 7,200 s. On this machine (eight cores of a 2.0 GHz Xeon) every kind of run took about twice as long as the
budgets assumed. The ss_cold, 1.5 V deck of column_mc sample 1 from that CI run, run alone on an idle machine with
signoff's start-up file and ``.options acct``, took 30,651 iterations over 4,985 accepted time points and 165 s
of analysis, 5.4 ms an iteration, where the records above give about 2.9 ms for the same deck.

A copy of that deck stopped at 280 ns, the end of calibration, took 17,775 iterations, 58 % of the run. The time
points of the whole run, written out by hand, fall at the two clock edges: about 110 accepted points within 5 ns
of each rising and each falling edge, in calibration cycles as in access cycles, and a few in between.

Two changes cut the cost without dropping a run, a cycle that a row needs, or a device:

- The controller now takes each dummy read's decision at the falling edge of CLK and sets the next code there, so
  every dummy read is judged and calibration takes 7 cycles instead of 11 (rtl/sa_cal.sv). The column run is 15
  cycles instead of 19, the strike run 28 instead of 32, sa_offset 24 instead of 28 and macro_function 86
  instead of 90.
- column_mc and column_strike run at xtrtol 6 instead of 4.

The solver settings were checked by hand runs of the decks of that CI run (commit 855e074, the earlier controller),
one at a time to three at a time beside other runs, with signoff's start-up file and ``.options acct``. The
reference is the same deck with a 9.7 ps maximum step, trtol 1 and no bypass (137,558 iterations at ss_cold,
133,605 at ff_hot).

.. list-table::
   :header-rows: 1

   * - column_mc sample 1, 1.5 V
     - Iterations
     - bl_diff_min_mv
     - wl_to_sae_ns
     - kickback_mv
     - Worst read, differential and WL to SAE
   * - ss_cold, reference
     - 137,558
     - 373.1
     - 1.001
     - 6.80
     -
   * - ss_cold, xtrtol 4 (before)
     - 30,651
     - +0.35 %
     - +0.53 %
     - +13.2 %
     - +1.5 % and +1.5 %
   * - ss_cold, xtrtol 6 (now)
     - 25,253
     - -1.66 %
     - +0.62 %
     - +14.9 %
     - -1.7 % and +1.2 %
   * - ss_cold, xtrtol 7
     - 23,042
     - -1.29 %
     - +0.71 %
     - +25.4 %
     - -1.3 % and +3.3 %
   * - ss_cold, xtrtol 4, chgtol 4e-15
     - 24,535
     - +1.11 %
     - +1.84 %
     - -4.5 %
     - +2.3 % and +2.7 %
   * - ss_cold, xtrtol 4, default chgtol
     - 18,833
     - +6.43 %
     - +6.87 %
     - +0.9 %
     - +36.9 % and +13.7 %
   * - ff_hot, reference
     - 133,605
     - 823.3
     - 0.536
     - 30.47
     -
   * - ff_hot, xtrtol 4 (before)
     - 25,871
     - +1.09 %
     - +0.96 %
     - -0.3 %
     - +1.4 % and +1.5 %
   * - ff_hot, xtrtol 6 (now)
     - 21,261
     - +0.37 %
     - +0.95 %
     - +2.3 %
     - +1.2 % and +2.2 %
   * - ff_hot, xtrtol 7
     - 19,512
     - +2.02 %
     - +3.07 %
     - +0.9 %
     - +2.5 % and +3.1 %

xtrtol 6 keeps the least differential and WL to SAE within 1.7 % and 1.0 % of the reference, and any single read
within 2.2 %; the kickback, a few millivolts at ss_cold, moves by up to 15 %, as with xtrtol 4. It takes 18 %
fewer iterations than xtrtol 4. The default chgtol lets the delay line's small nodes run ahead, so it stays at
2e-15. On three more samples at ss_cold and 1.5 V (9, 21 and 31), xtrtol 6 against 4 moved the least differential
by 2.1 to 3.9 % and WL to SAE by 0.6 to 1.0 %, with 0 failures in each. On sample 5 of column_strike, xtrtol 6
against 4 moved the least written gap by 1.2 % and each strike's written gap by at most 2.4 %, with 0 upsets.

sa_offset stays at xtrtol 2: its nominal and mismatch runs judge a trim code by single decisions at zero
differential, and on sample 1 at ss_cold xtrtol 4 moved one amplifier's code by one step and xtrtol 7 another
(worst offset after trim 1.125 mV at xtrtol 2, 1.125 mV at 4, 1.625 mV at 7), while at ff_hot xtrtol 7 gave the
same codes and offsets.

macro_function runs at xtrtol 4. On the tt deck of that CI run (earlier controller, 90 cycles), run by hand with
two other macro runs beside it, xtrtol 4 took 99,138 iterations (17,916 accepted time points, 3,864 rejected)
and 4,329 s of analysis, against 162,694 iterations and 6,567 s with trtol 1 in that CI run. It gave 0 bit
errors, a worst access of 2.371 ns against 2.284 ns (+3.8 %) and a supply current of 160.9 uA against 159.3 uA
(+1.0 %), both on the side of their limits that makes the row harder to meet. On the short copy of the pattern
above, trtol 1 was within 0.5 % of the 9.7 ps reference on clock-to-Q. An xtrtol 2 run of the same deck had not
finished after 4,633 s of CPU, and one with xtrtol 7 and chgtol 2e-15 after 4,041 s; both were stopped, so their
figures are not known.

CI run
------

The clean-clone CI run of commit 37ee9b0 (``.ci/run`` with an empty HOME, eight jobs for each configuration)
took 6,272 s of wall time and 46,659 s of CPU (46,295 s user, 364 s system), against 7,974 s and 60,390 s for
commit 855e074 on the same machine. Every row held where it held before. Its ngspice time by bench:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice time, commit 37ee9b0
     - ngspice time, commit 855e074
   * - macro_function
     - 3
     - 4,293 s (tt), 4,259 s (ss_cold), 4,210 s (ff_hot)
     - 6,567 s, 6,214 s, 6,072 s
   * - column_mc
     - 160
     - 19,989 s, 101 to 159 s a run
     - 26,846 s, 138 to 224 s a run
   * - sa_offset
     - 23
     - 7,697 s
     - 7,827 s
   * - column_strike
     - 10
     - 2,310 s
     - 3,088 s

sa_offset hardly moved although it lost four of its 28 cycles. Its runs share the machine with the three macro
runs in both CI runs, and we did not look into it further. The wall time and CPU are both over the 80 minutes and 400 CPU
minutes of the plan (pending list).

The clean-clone CI run of commit 9205c78 (``.ci/run`` with an empty HOME, the two configurations side by side,
eight jobs) took 4,351 s of wall time and 32,316 s of user time on the eight cores. Its ngspice time by bench:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice time
   * - macro_function
     - 3
     - 3,832 s (tt), 3,424 s (ss_cold), 3,908 s (ff_hot)
   * - column_mc
     - 160
     - 12,357 s in all, 56 to 108 s a run
   * - sa_offset, seu, model, ctrl_flow, ctrl_bench, faults and signoff/core.toml
     - 
     - about 8,800 s of user time in all (the rest of the total)

The wall time is inside the 80-minute limit, and set by macro_function. The CPU time is over the 400-minute budget
(pending list).

Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Findings 1 to 10
come from the first review, findings 11 to 13 from a second reading, and findings 14 to 19 from a review of the
first circuit, made by reading its netlists and benches and rerunning macro_read at tt, and findings 20 to 23 and 26
from a review of the corners and the drawn core, which reran column_mc on four mismatch samples, and finding 27 from the column strike bench. Each row gives the case that fails, its
severity, the fix that went into the design, and the run that covers it with its result so far. A result marked
"not run" has a bench or a part that does not exist yet, and the item stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - 1
     - At ss_cold and 1.5 V the cut-off network of standard devices passes a secondary 1 of 0.80 V and a
       secondary 0 of 0.66 V. A 0-to-1 strike on Q1 then drains QB1 through M4, whose gate sits at the
       secondary 0.
     - high
     - The cut-off devices are lvt. Every write and restore must leave a gap of 0.4 V between the secondary
       levels, each 0.1 V clear of the inner device it turns off. Write assist on WLC and WLB is the second knob.
     - seu prints the secondary levels beside its upset count: gap 1.30 V (tt), 0.377 V (ss_cold), 1.91 V (ff_hot)
       after a write, so ss_cold misses the 0.4 V gap without write assist. Write assist is not built.
   * - 2
     - Writing a 1 at ss_cold, the access device lifts the main node only to VDD minus a threshold, and a weak
       M3 takes microseconds to finish it, so a read in the next cycle sees no differential.
     - high
     - The main node written to 1 must end 0.2 V above the threshold of the outer NMOS it drives. M1 and M3
       are sized for it and never lengthened.
     - column_mc writes a cell and reads it in the next cycle, and macro_function reads every written word.
       Neither passes yet: the macro reads 0 on every bit and column_mc runs past its time limit.
   * - 3
     - A read of a 0 flows through M2, whose gate is the freshly written secondary 1. A narrow M2 then gives
       a fraction of a millivolt at SAE against a 5 mV offset.
     - high
     - At least 100 mV of bitline differential at SAE from the weakest freshly written cell at ss_cold sets the
       widths of M2 and M4.
     - column_mc prints the smallest differential at SAE over its samples; not measured yet. The model bench
       shows 1.02 V at SAE at ss_cold on one freshly written cell without mismatch.
   * - 4
     - The controller had no CS input and restored one row per interval, so a row waited 16 intervals.
       READY fell at the edge of the restore itself, so an access taken at that edge collided with it.
     - high
     - CS goes to the controller. Each row has a slot of a sixteenth of the interval and takes a forced cycle
       when the slot has no idle one. READY falls one cycle ahead. WLC lets a restore open the cut-off networks
       with WL low.
     - ctrl_bench holds CS high for 20 intervals and checks every row's restore age and that no access is taken
       in a restore cycle: 0 failures. macro_function has an idle and a forced restore.
   * - 5
     - Calibration read the StrongARM outputs at the next rising edge, after they had reset, so every amplifier
       got the same code.
     - high
     - The controller reads the output latches, which the benches include.
     - sa_offset applies +10 mV and -10 mV to two amplifiers and prints their codes: +3 and -3 at tt. It
       runs outside CI, from ``make sa_trim`` and the crossings.
   * - 6
     - A strike on Q2 holding 0 leaves it near VDD until the next write or restore of its row, which shares that
       charge with Q3 and Q1 while nothing hardens the cell.
     - high
     - C(Q2) + C(Q3) at most 0.45 C(Q1). The seu bench follows every strike with a restore and a read.
     - seu at every corner, at 100 fC and 1 pC: 0 upsets, with C(Q2) + C(Q3) at 0.305 to 0.419 of C(Q1).
   * - 7
     - Fifteen trim steps of 1.5 mV cover only 2.25 sigma of a 10 mV pre-trim offset, and the LSB moves by 1.7
       over the corners, so about one run in five has an amplifier out of range.
     - medium
     - Pre-trim sigma at most 7 mV, LSB from 2.0 mV at ss_cold to 3.2 mV at ff_hot, so the range is at least
       30 mV. A code that ends at 15 is printed.
     - sa_offset prints each LSB and code at ss_cold and ff_hot. The step is 1.41 mV at ss_cold and 2.97 mV at
       ff_hot, so the ss_cold range is 19.5 mV, short of 30 mV, while the worst trimmed offset of 40 is 1.6 mV.
       The pytest case of the trim search with 28 mV of offset passes.
   * - 8
     - Trim devices with their gates on DL add up to 0.84 pF to a 30 fF data line and halve the differential.
     - medium
     - Trim gates sit on VDD or ground and the units switch in beside the input devices.
     - The model bench measures the bitline at trim codes 0 and 31: 23.17 fF both at tt, 31.8 fF at ss_cold.
   * - 9
     - macro_function at about 5,200 transistors and 105 cycles overruns its budget and the default time-out.
     - high
     - At most 90 cycles, 120 minutes, initial conditions on every cell, only judged nodes saved, masked and
       half-selected bits judged from their cell nodes.
     - macro_function runs 82 cycles. It is held to 60 minutes so that CI finishes, and has not passed yet.
   * - 10
     - Five corners and a 105-cycle column deck would take about 193 minutes of CI on 8 cores.
     - high
     - Three corners in CI, crossings outside CI, column_mc at about 20 cycles.
     - Each bench is timed at tt (bench timing note). column_mc runs far slower than planned.
   * - 11
     - At 1.5 V with Q1 = 0, a strike leaves Q2 near 2.1 V. A write to another word of the row then
       half-selects the cell. The cut-off network shares Q2's charge with Q1 while M9 lifts Q1 from the
       precharged bitline, M3 is off and QB1 is held only by M10.
     - high
     - In a write, WLC and WLB open before WL and close after it, so the row is restored before its access
       devices open. The capacitance bound must hold with the access disturbance included.
     - seu repeats every Q2 and QB2 strike with a half-selected write as the next operation: 0 upsets.
   * - 12
     - A slot is open and CS is low at edge 1. If READY falls after edge 1, a write presented for edge 2 by a
       processor that saw READY high is dropped. Feeding the controller the latched CS instead puts the restore
       in the same cycle as the accepted write.
     - high
     - An access is taken only with CS and READY high at the edge. An idle restore runs in the cycle after the
       edge where CS was low, with READY high. READY falls only one cycle ahead of a forced restore.
     - ctrl_bench: 0 failures. macro_function has an idle and a forced restore inside its pattern.
   * - 13
     - A column bench that chooses its own WL-to-SAE delay can pass 40 samples at ff_hot and 1.5 V while the
       macro's faster delay chain leaves a weak cell 40 mV.
     - high
     - column_mc takes WL and SAE from the macro's own periphery, with the macro's loads.
     - column_mc takes WL and SAE from the macro's control, decoder, row drivers and sense timing and prints
       both: at 1.5 V, 1.35 ns and at least 1,452 mV at ff_hot, 2.25 to 2.41 ns and at least 484 mV at ss_cold,
       over 8 mismatch samples each with 0 failures (signoff sim, schematic). The 40-sample rows do not run to
       the end in CI yet.
   * - 14
     - Every bit of the macro read 0. VDD stood at the 129th place of the 130 nodes of the sram_periphery line,
       where ngspice reads a node named like a parameter as that parameter, so the periphery and array floated
       at 0.3 to 0.6 V.
     - blocker
     - Supply and ground first on the sram_periphery and sram256 lines, definition and instance. The meter that
       only renamed the column bench's supply is gone. A pytest case fails on any subcircuit line of cells/ or
       benches/ with a node named like a parameter at the hundredth place or beyond.
     - macro_read reads all 16 checks right at tt, ss_cold and ff_hot (2.84, 6.13 and 2.20 ns, schematic,
       signoff sim). macro_function passes with 0 bit errors at ff_hot (signoff sim). The pytest case fails on
       the old netlists and passes on the new ones.
   * - 15
     - Read access is spent waiting. At tt WL rises 1.24 ns after CLK and SAE 1.02 ns after WL, when the
       bitline differential is already 1.72 V.
     - medium
     - Size the WL-to-SAE delay to what the weakest freshly written cell needs at ss_cold under mismatch, and
       shorten the strobe-window path, aiming at 4 ns at the worst corner. The delay line is now a
       clkdlybuf4s50 and a clkdlybuf4s25 before its buf_4, and the window opens through an inv_4 in place of
       the and2b_4, two stages earlier and still one stage behind the predecoded address.
     - column_mc, extracted column, 1.5 V, two samples a corner: WL to SAE 0.78 to 0.82 ns at ss_cold and
       0.42 to 0.45 ns at ff_hot, smallest differential at SAE 257 and 722 mV. The weakest read at ss_cold
       passes 100 mV 0.22 ns after WL, so SAE comes 3.6 times that late. macro_read at ss_cold (schematic
       periphery, extracted array): access 4.36 ns, WL 2.36 ns and SAE 3.15 ns after CLK, against 6.07, 2.53
       and 4.92 ns. The 4 ns aim is not met.
   * - 16
     - macro_function judged half-selected cells that started at ideal rails (Q2 at 0 V, QB2 at VDD), which no
       write leaves and which cannot be disturbed.
     - high
     - The other three words of each judged row start from the complement of the value a write then puts in,
       so every judged cell is flipped by a write before the masked write. The bench measures each judged
       cell's secondary levels as the masked write starts. 88 cycles.
     - macro_function, signoff sim, schematic: before their half-select the judged cells held secondary 0 at
       most 0.361 V and secondary 1 at least 1.645 V at tt, at most 0.556 V and at least 0.907 V at ss_cold,
       and 0.146 to 0.180 V and 2.09 to 2.16 V at ff_hot. 0 bit errors at every corner.
   * - 17
     - The live macro costs about 50 s a cycle at tt, so macro_function did not finish inside 60 minutes, and
       one column run at ss_cold ran over 30 minutes.
     - high
     - Solver settings checked against a 10 ps reference (bench timing note): trtol above 1 moves delays by up to
       17 %, so it stays at 1, while device bypass moves none by more than 1 % and saves about a third of the
       macro's time. macro_function gets the plan's 120 minutes. The column bench is cut to one column with the
       macro's own control, decoder, one row driver per accessed row and sense timing.
     - macro_read at tt: 586 s with bypass against 835 s, same access to 0.01 ps. macro_function with bypass:
       2,961 s at tt and 3,208 s at ff_hot on the schematic array, above the 40-minute aim. With the drawn
       array, Magic's full coupling doubled the macro runs (macro_read at tt past 27 CPU minutes), so the
       coupling that no cell owns goes to ground: 730 s at tt. The column bench runs 15 cycles in 112 to 174
       CPU seconds at ss_cold (40 samples, 0 failures), still above its minute, so CI holds it to half a
       minute and the row is pending.
   * - 18
     - At SAE the high bitline of the read pair falls from 1.87 to 1.40 V within a nanosecond, kickback through
       the open mux, which could move a decision when a weak cell gives 100 mV.
     - medium
     - Measure the kickback at the decision. It reached a tenth of the differential, so the control now gates
       every column select with SAE and the selected mux slice is off while SAE is high. SAE rises only in
       read and calibration cycles, so a write keeps its slice open.
     - column_mc, extracted column, 1.5 V, two samples a corner: the high bitline moves by at most 13.1 mV
       (4.6 %) at ss_cold and 42.0 mV (5.1 %) at ff_hot between SAE and the decision, against 11 to 33 %
       before. Not yet run over 40 samples or at 1.35 V.
   * - 19
     - The worst trimmed offset at ff_hot was 3.9 mV against an LSB of 2.97 mV, 1.1 mV inside the limit.
     - medium
     - Print the step between adjacent codes at ss_cold and ff_hot, and even the units or end the search on the
       code nearest zero if a step exceeds 1.5 LSB or the margin is under 1 mV.
     - sa_offset prints the steps between adjacent codes in the nominal runs of ``make sa_trim``, outside CI.
       Over 10 samples the largest step was 1.49 LSB at ss_cold and 1.25 LSB at ff_hot, and the worst trimmed
       offset 2.125 and 3.625 mV, so neither threshold is crossed and the trim is unchanged.
   * - 20
     - column_mismatch was never measured in CI. The column bench held 1,729 transistors, 876 of them the control
       block and 200 the decoder, and cost 2.7 CPU-minutes a run at ss_cold, so CI cut every run short.
     - blocker
     - The control is split into a front end (input flops, accept logic, row predecode) and a back end (the
       strobe window onward), and the macro instantiates both. The column bench keeps the back end, the
       column and its periphery, the row drivers and the sense timing in transistors, 1,059 in all, and drives
       the front end's outputs from ideal sources through kit buffers, settled within 0.33 ns of the clock edge
       at ff_hot against a window that opens 0.8 ns after it.
     - signoff sim, extracted column, nominal, neighbours quiet, against the full bench: least differential
       -2.3 % at ss_cold and -4.3 % at ff_hot, WL to SAE and kickback within 1.3 %. A run takes 50 to 83 s of
       analysis at ss_cold, three at once, against the aim of 45 s, and 56 to 108 s in the clean-clone CI run
       of commit 9205c78, where both rows ran 40 samples at each corner and every run finished. The ff_hot
       differential and the run cost miss their aims and stand in the pending list.
   * - 21
     - The read margin under mismatch was not measured after the delay line was cut. Four samples at ss_cold
       gave 131.7 to 191.3 mV against 214 mV nominal.
     - high
     - column_mc prints each run's least differential at SAE. Where the least of 40 samples at ss_cold falls
       under 105 mV the delay line is lengthened.
     - signoff sim, 40 samples at ss_cold and 1.5 V, extracted column between coupled neighbours. With the
       neighbours discharging beside the read pair the least was 10.3 mV and sample 31 decided wrong (clean-clone
       CI run of commit 9205c78), and a longer delay line made some samples worse. With the neighbours held by
       their precharge (finding 23) the 40 samples gave 0 failures and at least 97.8 mV. The delay line then
       grew by a clkdlybuf4s25 (WL to SAE 0.71 to 1.16 ns). With the neighbour cells started as a restore leaves
       them and 2 um precharge devices, the least is 87.2 mV, then 153.1 and 176.7 mV, with 0 failures at
       ss_cold, and 551.3 mV with 0 failures at ff_hot. The 87.2 mV read is a freshly written 0 whose
       secondaries end 0.05 V apart, which the longer delay line moved by 5 mV, so it stands in the pending list
       for the write assist.
   * - 22
     - Calibration decided on a trim code that was still switching: the trim lines changed 1.14 ns after CLK in
       the benches and SAE fired 1.16 ns after it at ff_hot. sa_offset hid the race with an ideal SAE.
     - high
     - The controller sets each new code at the falling edge, half a cycle before the next read, and judges that
       read (row 28). Calibration takes 7 cycles. Every d_cosim controller answers 2.7 ns after its
       clock, the routed block's latest output at the slow library. sa_offset takes SAE, precharge and the
       column selects from the control and the sense timing. The flow constrains the trim outputs to settle
       1 ns before the next edge.
     - ctrl_flow, CI run of commit 37ee9b0: 8.288 ns of slack on the trim lines, 0.207 ns setup and 0.259 ns
       hold slack. sa_offset, same run, 10 samples a corner: 0.625 to 1.375 mV after trim at ss_cold and
       1.625 to 3.375 mV at ff_hot, 7 calibration cycles. ctrl_bench: 0 failures.
   * - 23
     - No bench saw the coupling between neighbouring bitlines. In two extracted columns a read of 0 beside a
       discharging neighbour lost 21 % of its differential, and column_mc judged the column at the array's edge.
     - high
     - column_mc judges column 1, between columns 0 and 2, each coupled to it by the extracted 9.73 fF, with the
       neighbour cell beside the high bitline in the harmful polarity in every judged read. The half-selected
       word is read back in the next cycle. The periphery now keeps every unselected column precharged in a
       read, on four precharge lines, one per column select, so the neighbours of a read pair hold their lines,
       and the read's word line closes at SAE.
     - signoff sim, extracted column, nominal at ss_cold: 144.4 mV with the neighbours discharging, 190.2 mV
       with them held, against 207.0 mV with the coupling moved to ground. The held lines sag at most 162 mV
       at SAE at ss_cold and 168 mV at ff_hot over 40 samples (neighbour_sag_mv, clean-clone CI run of
       commit 1c364a9). Under mismatch see 21.
   * - 26
     - CI took 104 minutes and 393 CPU-minutes on 8 cores. macro_read and supply ran four more whole-macro
       runs to measure what the function run already passes through.
     - medium
     - Read access and supply current come from macro_function, which times every read of its pattern and
       meters the inverse pass. macro_read and supply left the sign-off configuration. The trim fault fails a
       new short row, one nominal sa_offset run at ff_hot. CI runs as many jobs as memory allows beside the three
       whole-macro runs.
     - macro_function, signoff sim on the extracted array before the calibration change: access 2.093 ns,
       4.462 ns and 1.638 ns and supply current 130.8, 104.1 and 152.5 uA at tt, ss_cold and ff_hot, 0 bit
       errors. The clean-clone CI run of commit 9205c78 took 72.5 minutes on 8 cores, inside 80, but 539
       CPU-minutes, over 400. After the offset deck's front end became ideal logic and the column bench's
       truncation tolerance rose, the clean-clone CI run of commit 1c364a9 took 494 CPU-minutes and 84.7
       minutes, the function run at tt alone 4,904 s without a step-size limit: access 2.27, 4.85 and 1.78 ns,
       153.0 uA at tt, 0 bit errors, faults 116 s together. The decks are back on the 0.25 ns step limit, and
       the budget stands in the pending list.
   * - 27
     - A freshly written cell under mismatch upset at 100 fC at ss_cold.
     - high
     - WLC and WLB close 8.1 ns after the strobe window at ss_cold.
     - column_strike, 10 samples at ss_cold, CI run of commit 37ee9b0: 0 upsets.
   * - 28
     - CI ran past its 120 minutes: every ngspice run took twice its budget here.
     - high
     - Trim decided at the falling edge (7 calibration cycles), column benches at xtrtol 6, macro_function at
       xtrtol 4.
     - Clean-clone CI run of commit 37ee9b0: 6,272 s, 778 CPU minutes, every row where it held (ci_wall_time).

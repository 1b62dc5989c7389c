limpet-ram datasheet
====================

limpet-ram is a 256-bit single-port SRAM macro on SKY130 for a microcontroller in low Earth orbit. It holds 64
words of 4 bits in a 16 by 16 array of SHIELD cells, 14 transistors each, which keep a second copy of every bit on
floating secondary nodes, so a strike on any one storage node is undone by the other copy. It runs from one supply
of 1.5 to 1.95 V, from -20 to 85 C, with a 40 MHz clock. After reset it trims the offsets of its four StrongARM
sense amplifiers by itself, and afterwards it restores one row of the array in every slot of its restore
interval, which keeps the floating secondaries at their levels.

.. code-block:: text

            A[5:2]                                 A[1:0]
              |                                      |
      +-------v------+   +---------------------------v-------------+
      | row decoder  |-->| WL drivers   | 16 x 16 SHIELD array     |
      +--------------+   | WL WLC WLB   |                          |
                         +---------------------------+-------------+
                                                     | BL/BLB x 16
                                         precharge and equalise (PMOS)
                                         4:1 column mux x 4
                                                     | DL/DLB x 4
      CLK --> control (kit cells) ---> write drivers (tri-state) <-- D[3:0], M[3:0]
              input flops              StrongARM sense amps + trim <-- TRIM[19:0]
              delay chain -> SAE       output latches --> Q[3:0]
      RST_N --> sa_cal controller --> TRIM, CAL, RESTORE, ROW, READY

Bit i of a word sits in column 4i + A[1:0], so the four bits of a word are four columns apart and a strike that
spreads over neighbouring cells hits at most one bit of a word.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - CLK
     - in
     - 1
     - Clock, 40 MHz. The rising edge registers the inputs and starts an access.
   * - RST_N
     - in
     - 1
     - Reset, active low. Its release starts the trim of the sense amplifiers.
   * - CS
     - in
     - 1
     - Chip select, active high.
   * - WE
     - in
     - 1
     - 1 writes, 0 reads.
   * - A
     - in
     - 6
     - Word address. A[5:2] is the row and A[1:0] the column in each group of four.
   * - D
     - in
     - 4
     - Write data.
   * - M
     - in
     - 4
     - Write mask. A bit with M = 0 keeps its old value.
   * - Q
     - out
     - 4
     - Read data, held until the next read.
   * - READY
     - out
     - 1
     - Low during the trim and in the cycle before a forced restore.
   * - VDD, VSS
     - supply
     -
     - 1.5 to 1.95 V.

The macro's netlist (``sram256``) also brings out CAL, RESTORE, ROW[3:0] and TRIM[19:0], the controller's outputs
into the array, so that a testbench or the integrator can watch the trim codes and restores.

Operation
---------

An access is accepted only when CS and READY are both high at the rising edge of CLK, and it takes one 25 ns
cycle. The edge registers A, WE, D and M and releases the precharge. During the high half of the clock one row is
accessed, and during the low half the bitlines are precharged again.

CS, WE, A, D and M must stay stable for at least 2 ns after the rising edge of CLK. That is the hold that every
testbench of the macro gives them: the bench processor changes its outputs 2 ns after the edge of its clock
source, and each pin is driven through a kit buf_2 while CLK comes through a buf_8. No shorter hold has been
verified. Note that the macro does not have the zero hold time of many synchronous macros: inputs that change
just after the edge can write the wrong word at the fast corner.

Read
~~~~

The decoder raises WL of the addressed row. The selected cells discharge one line of each bitline pair, and the
column mux connects the four addressed columns to the data lines. A delay line of kit cells, started with WL,
fires SAE, the StrongARM amplifiers decide, and the output latches drive Q. The column mux is switched off while SAE is
high, so the amplifiers' kickback stays off the bitlines. Q holds its value until the next read.

Only the four addressed columns release their precharge in a read. The other twelve stay precharged while WL is
high, so the bitline beside each read pair holds at the supply and its 9.7 fF of coupling into the pair carries
no swing. Bit i lives in columns 4i to 4i+3, so a read pair never has an addressed neighbour. WL falls as SAE
rises, which ends the held columns' cell current about a nanosecond after it starts and leaves the addressed
bitlines at their sensed differential.

.. code-block:: text

   CLK   __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾
   CS    ‾‾‾‾‾‾(held high at the edge)‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   WE    ______________________________________________________
   A     ==X== A ==X===========================================
   WL    ______/‾‾‾‾\__________________________________________
   SAE   __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________
   Q     ==== old ======X===== data at A ======================
         |<- access ->|

Write and masked write
~~~~~~~~~~~~~~~~~~~~~~

A write opens the cut-off network of the addressed row first (WLC high, WLB low), then raises WL and enables the
write drivers of the bits whose M is 1. WL falls at the falling edge of CLK, and WLC and WLB return several
nanoseconds later, in the low half of the cycle (8.1 ns after the strobe window closes at ss_cold, 3.9 ns at tt
and 3.0 ns at ff_hot, from a schematic deck of the control's hold stage alone). In that time every cell of the
row, written or not, pulls its main nodes to the rails through its own gated inverters and copies them into its
secondaries with its access devices closed, as a restore does. A bit with M = 0 has its bitlines left floating
at the precharge level, and its cell is half-selected exactly like the cells of the three unaddressed words in
the row.

.. code-block:: text

   CLK   __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾
   WE    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   D, M  ==X== D, M ==X========================================
   WLC   _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
   WLB   ‾‾‾‾‾\________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   WL    _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________
   BL    ‾‾‾‾‾‾‾‾\__(driven, M = 1)__/‾‾‾ precharge ‾‾‾‾‾‾‾‾‾‾‾‾

Trim after reset
~~~~~~~~~~~~~~~~

While RST_N is low and for 7 cycles after its release, READY is low. In those cycles the controller makes dummy
reads with no word line raised, so each amplifier sees exactly zero differential. The first decision sets the sign
of each code and four more set its magnitude, most significant bit first. The controller takes each decision from
the output latches at the falling edge of CLK and sets the next code there, so the trim lines have half a cycle to
settle before the next read's SAE and every dummy read is judged. A dummy read's decision must therefore reach
the controller within the read access time of 8 ns, which the controller's routed timing assumes. The codes are
held until the next reset.

Restore and READY
~~~~~~~~~~~~~~~~~

The secondaries float in hold and drift with leakage, so the controller restores one row in each slot of a
sixteenth of its restore interval (parameter RESTORE_CYCLES of the controller, 1,024 cycles, 25.6 us at 40 MHz). A
restore raises WLC and lowers WLB of the row with WL low, so it touches no bitline. It runs in the cycle after the
first edge of the slot at which CS is low, and the processor loses nothing. If CS stays high until the slot's last
cycle, the controller lowers READY right after the edge before it, the processor holds its access for one cycle,
and the forced restore runs in that cycle.

.. code-block:: text

   CLK     __/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__
   CS      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾  (the processor keeps asking)
   READY   ‾‾‾‾‾‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   access     yes    yes   no    yes   yes  (not accepted while READY is low)
   RESTORE _______________/‾‾‾‾\__________
   WLC(ROW)_______________/‾‾‾‾\__________

.. figure:: timing_diagrams.png

   Pin timing of a read, a write, a masked write, reset with calibration, and a forced restore, drawn by
   ``python3 doc/timing_diagrams.py`` from the controller testbench's waveforms (``make ctrl_bench``, Icarus).
   The macro in that testbench is behavioural, so Q changes at a fixed time in the cycle there; the transistor
   macro's access time is in the table under Timing.

Results
-------

The table gives every row of the specification at each corner: tt is 1.8 V and 27 C, ss_cold the slow devices at
1.5 V and -20 C with high resistors and capacitors, and ff_hot the fast devices at 1.95 V and 85 C with low ones.
A figure is the worst over the runs at that corner (the mismatch samples, both strike charges). The View column
says whether the row ran on the schematic or with the drawn core extracted; every bench that reaches the array, the
column or the cell runs the extracted layout. The rows of ``signoff/core.toml`` judge the drawn blocks alone.

.. include:: results.rst

The read access and supply current rows were simulated with the kit's standard cells from their schematic
netlists and each Q driving one kit inv_1, and the supply current leaves out the controller, as the Timing and
Supply current sections say. The cells as laid out are slower.

Note that signoff labels every run of the sign-off configuration "schematic" in its values table, which the View
column repeats. The cell netlist of each run (cells.spice in its folder) shows that the seu bench simulated the
cell as Magic extracted it, and the macro and column benches the array and column as ``make extract`` wrote them.
The critical column, judged between its neighbours, read, wrote and half-selected without a failure in the 40
samples at ss_cold and at ff_hot at 1.5 V, with a least differential at SAE of 144.0 mV and 642.2 mV. At 1.35 V it
failed once or twice in 7 of the 40 samples at ss_cold (CI run of commit 37ee9b0). The 1.35 V row is an open item
in the pending list.

Timing
~~~~~~

The figures in this section come from benches that simulate the kit's standard cells (the control, the delay
line, the output latches and every driver) from their schematic netlists, which carry no junction or wiring
capacitance, with each Q driving one kit inv_1. The cells as laid out are slower, so these times are not the
ones to close the system's timing on. The 8 ns limit of the specification is judged on the same benches.

.. list-table:: Read timing after the rising edge of CLK (macro_read, CI run of commit be6bad3)
   :header-rows: 1

   * - Corner
     - WL
     - SAE
     - Q (access)
   * - tt
     - 1.16 ns
     - 1.48 ns
     - 2.08 ns
   * - ss_cold
     - 2.37 ns
     - 3.15 ns
     - 4.41 ns
   * - ff_hot
     - 0.93 ns
     - 1.16 ns
     - 1.62 ns

.. figure:: read_tt.png

   The last read of macro_read at tt, row 15, bit 0 reading a 1 from column 3 (BLB3 falls), with the array
   extracted and the periphery from its schematic. Its access time is 2.08 ns, as in the CI run. Made by the
   steps of ``make read_plot``: a ``signoff sim`` of macro_read at tt, its deck run again by ngspice with the
   drawn nodes written out, and ``python3 doc/plots.py read``. The plot and the table above predate the
   split precharge and the word line that closes at SAE (commit 8d19a60), so WL stays high to the falling edge
   here, and the delay line has since grown by a clkdlybuf4s25.

The read_access row is judged on macro_function, not on this deck. Its figure is the slowest clock-to-Q over every
bit that changes in any read of the function pattern, from CLK at half supply to the Q bit at half supply. Q
holds its value until the next read, so a bit that keeps its value has no edge to time. We therefore laid the
pattern out so that each read finds Q holding the complement of what it reads. The first pass reads the two
checkerboard words in turn, and the inverse pass runs from row 15 down, so the read of each row's inverse follows
the read of the next row's inverse, which is the opposite word. Two reads are exceptions. The first read after
calibration is checked but not timed, because the latch still holds the calibration's last decisions, which are
not known when the deck is written. The masked read of word 5.1 changes bits 1 and 3 only, and those two are
timed. That leaves 33 timed reads over 130 bit edges, and every row is timed at least once in the inverse pass.

.. list-table:: Read access of the function pattern (macro_function, CI run of commit 37ee9b0, extracted array)
   :header-rows: 1

   * - Corner
     - Worst CLK to Q
   * - tt
     - 2.37 ns
   * - ss_cold
     - 5.17 ns
   * - ff_hot
     - 1.86 ns

These come from macro_function at ngspice's xtrtol 4, which on the tt deck gave an access 3.8 % longer than
trtol 1 did (bench timing note), so they lean to the slow side. The CI run of commit 855e074, at trtol 1 and
with the earlier controller, gave 2.28, 4.86 and 1.79 ns.

The delay from WL to SAE is sized on the critical column between its neighbours, so that the weakest of 40
mismatch samples at ss_cold keeps its read. It ends in a clkdlybuf4s25, which gives 1.00 to 1.19 ns from WL to SAE
over the 40 samples at ss_cold (column_mc, CI run of commit 37ee9b0). The aim of 4 ns at the worst corner is
missed by 1.17 ns in the function pattern.

Supply current, radiation and trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro draws 160.8 uA at tt, against 200 uA, averaged over the 32 cycles of macro_function's inverse pass, where
each row's inverse is written and read back in the next cycle at 40 MHz (CI run of commit 37ee9b0, extracted
array). This is the current of the transistor netlist (``sram256``) alone, with the kit's standard cells
simulated from their schematic netlists, which carry no junction or wiring capacitance. The sa_cal controller
runs in the bench as logic, so its current is not included. The unselected columns that stay precharged in a read add to it while the word line is open. A forced restore that falls inside the pass is left out of the average. The signoff sim runs of the
earlier 88-cycle pattern (commit 84666a5) gave 130.8 uA at tt, 104.1 uA at ss_cold and 152.5 uA at ff_hot.

No cell upsets for a 100 fC strike on Q1, QB1, Q2 or QB2, in either stored value, at any corner, on the
extracted cell. At 1 pC (a stretch goal) four strikes upset the cell at ss_cold, where the secondary levels are
only 0.24 V apart after a write in the seu bench, whose write closes the cut-off network 0.6 ns after WL, and
none at tt or ff_hot.

Freshly written cells under mismatch hold as well. The column strike bench writes rows 0 and 15 of the critical
column, through the macro's own control and row drivers, and strikes each written cell with 100 fC 5 ns into
the next idle cycle, on every storage node with both stored values. Over its 10 mismatch samples at ss_cold and
1.5 V no cell upset, and the written secondaries ended at least 242 mV apart (CI run of commit 37ee9b0, extracted
column).

Calibration ends 7 cycles after reset. Over 10 mismatch samples of the four amplifiers, with SAE and the column
selects from the macro's own control back end and delay line, the worst offset is 11.6 mV (ss_cold) and 13.9 mV
(ff_hot) before trim and 1.4 mV and 3.4 mV after, against 5 mV (sa_offset runs of the CI run of commit 37ee9b0,
schematic). The plot below comes from an earlier deck, which fired SAE from an ideal source 3 ns after CLK.

.. figure:: sa_offset.png

   Worst offset of the four amplifiers in each sample, before and after trim (``python3 doc/plots.py offsets``,
   from the sa_offset runs of the CI run of commit be6bad3, schematic).

Read-failure model
~~~~~~~~~~~~~~~~~~

The Python model predicts the probability that one read fails, from the bitline differential at SAE, the
amplifier's offset before and after trim and its latch noise (an estimate from .noise). The model bench measures
every input at the corner from block runs on the extracted cell and column, and its differential agrees with the
column's own read within 0.8 % at tt, 4.2 % at ss_cold and 3.4 % at ff_hot (CI run of commit be6bad3). The model document gives the
equations and every figure.

.. figure:: pfail.png

   log10 of P_fail of one read against supply at the three corners, before and after trim
   (``python3 -m doc.pfail_plot``, from ``signoff sim signoff/sram.toml model`` at tt, ss_cold and ff_hot; model
   with inputs from the extracted cell and column).

At 1.5 V and ss_cold the model gives about 1e-3 per read, and the trim hardly changes it. The weak point is the
cell's read current, which spreads by 35 % (one sigma) over the 32 cells of the mismatch sample there, because a
freshly written cell's secondary 1 drives its read pull-down and the secondary levels are only 0.24 V apart at
that corner. The model takes that spread as normal far beyond the sample, so the figure is an extrapolation. It
is listed as open, with the write assist that would widen the gap. At tt and ff_hot P_fail is below 1e-20 from
1.5 V up, and at 1.35 V it is 1e-7.3 at tt and 1e-25 at ff_hot. The ss_cold curve is not monotonic at 1.35 V, where the sample's spread is only 2.3 % and the
secondary pair does not follow the write; that point is not explained.

Crossings
~~~~~~~~~

Outside CI, each block's shortest bench also runs at the crossings of the supply, temperature, process and
passive ranges (``make crossings``, one ``signoff sim`` a bench and crossing, extracted cell, column and array,
the rest schematic). The crossings note has every figure. The bit cell is judged at 100 fC, the amplifiers
without mismatch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - Cell upsets
     - Trimmed offset (mV)
     - Periphery cell errors
     - Model error (%)
     - Verdict
   * - ff_hot_1v5
     - ff, 85 C, 1.5 V
     - 0
     - 0.125
     - 0
     - 0.25
     - met
   * - ss_cold_1v95
     - ss, -20 C, 1.95 V
     - 0
     - 0.125
     - 0
     - 0.01
     - met
   * - sf_cold_1v5
     - sf, -20 C, 1.5 V
     - 4
     - 0.125
     - 1
     - 0.51
     - missed (cell upsets, a slow written 1)
   * - sf_cold_1v95
     - sf, -20 C, 1.95 V
     - 0
     - 0.125
     - 0
     - 3.56
     - met
   * - sf_hot_1v5
     - sf, 85 C, 1.5 V
     - 0
     - 0.125
     - 0
     - 0.33
     - met
   * - sf_hot_1v95
     - sf, 85 C, 1.95 V
     - 0
     - 0.125
     - 0
     - 4.37
     - met
   * - fs_cold_1v5
     - fs, -20 C, 1.5 V
     - 0
     - 0.125
     - 0
     - 0.23
     - met
   * - fs_cold_1v95
     - fs, -20 C, 1.95 V
     - 0
     - 0.125
     - 0
     - 0.70
     - met
   * - fs_hot_1v5
     - fs, 85 C, 1.5 V
     - 0
     - 0.125
     - 0
     - 0.10
     - met
   * - fs_hot_1v95
     - fs, 85 C, 1.95 V
     - 0
     - 0.125
     - 0
     - 1.93
     - met
   * - ss_cold_rc_low
     - ss, -20 C, 1.5 V, passives low
     - 0
     - 0.125
     - 0
     - 4.19
     - missed (secondary gap 0.237 V)
   * - ff_hot_rc_high
     - ff, 85 C, 1.95 V, passives high
     - 0
     - 0.125
     - 0
     - 3.44
     - met

Both misses are the level budget of the cell at slow NMOS and cold, listed as open with write assist.


Area
----

.. figure:: shield_cell.png

   The drawn SHIELD cell, 9.2 by 6.0 um (``make layout``, plotted by ``layout/plot.py``).

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - SHIELD cell
     - 55.2 um2 (9.2 by 6.0 um)
     - drawn
   * - Column, 16 cells
     - 984.96 um2
     - drawn
   * - Array, 16 by 16 cells with its supply straps
     - 14,233 um2
     - drawn
   * - Periphery (decoder, drivers, precharge, mux, write drivers, sense amplifiers, latches, control, delay line)
     - about 5,300 um2
     - estimate, not drawn
   * - Controller
     - about 5,600 um2
     - routed by the stock OpenROAD flow (3,163 um2 of cells at 56 % utilisation, ``flow/run.sh``)
   * - Macro
     - about 25,100 um2
     - drawn array plus the two estimates

The periphery estimate comes from ``python3 -m doc.area sram_periphery cells/*.spice``, which counts 158 kit
cells (1,189 um2 by their LEF sizes) and 588 hand-drawn devices. The devices are taken at the drawn cell's density
of 3.9 um2 each, and the sum is raised by half for placement and wiring.

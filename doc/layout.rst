Core layout
===========

The bit cell, the critical column and the array are drawn in Magic from short Tcl scripts in ``layout/``.
Every transistor comes from the PDK's own device generators in Magic's sky130A technology, placed without
a guard ring and wired by hand. ``make layout`` runs the scripts and writes ``build/layout/shield_cell.gds``,
``shield_column.gds`` and ``shield_array.gds``, which ``signoff/core.toml`` judges. No GDS is committed.

.. image:: shield_cell.png
   :width: 600

The plot is made by ``make doc/shield_cell.png`` (KLayout with the PDK's layer colours).

Bit cell
--------

The cell is 9.2 um wide and 6.0 um tall (55.2 um2). Its two halves are mirror images about the vertical
centre line. The NMOS devices sit in a row along the VSS rail at the bottom, the PMOS devices in a row in
the N-well along the VDD rail at the top, and the channel between them carries the row lines and the
cross-coupling. Each cell has its own substrate tap and well tap beside the rails.

.. list-table:: Placement, left to right
   :header-rows: 1

   * - Row
     - Left half
     - Right half
   * - PMOS
     - M1, M5, M14 (lvt)
     - M11 (lvt), M7, M3
   * - NMOS
     - M9, M6, M2, M13 (lvt)
     - M12 (lvt), M4, M8, M10

Every size is the schematic's, and the extracted netlist matches it device for device.

.. list-table:: Layers
   :header-rows: 1

   * - Layer
     - Use
   * - metal1
     - VDD and VSS rails (shared by mirrored rows), WL and WLC, the Q1, QB2 and Q2 tracks
   * - metal2
     - BL and BLB at the cell edges, QB1 track, vertical links between the rows
   * - metal3
     - WLB
   * - local interconnect
     - gate stubs, the Q3 and QB3 risers, series nodes

Rows of cells are mirrored top to bottom, so neighbouring rows share a rail and an N-well. Columns abut
without mirroring. The cell's ports are labelled on metal, and the internal nets Q1, QB1, Q2, QB2, Q3 and
QB3 carry labels so that benches can probe them by their schematic names.

WLB was first drawn in metal1 beside the Q2 and QB2 track. That coupled 0.35 fF into each secondary node,
and the extracted cell upset at ss_cold (see the design failures). In metal3 the coupling is 0.13 fF.

Multiple-node upsets
~~~~~~~~~~~~~~~~~~~~

The SHIELD paper (section 5, layout variation for MNU tolerance) names Q1-Q2, QB1-QB2 and Q1-QB1 as the
pairs whose joint upset flips the cell, and gives charge-sharing ranges of about 1.62 um between PMOS in
one N-well, 2 um between NMOS and 0.6 um between NMOS and PMOS. It separates the PMOS-PMOS pairs into
separate N-wells, at a cost in area. We keep one N-well and put each cut-off PMOS in the opposite half of
the cell from the main node it copies, next to the gated inverter that its secondary node drives. This
costs no track, because the secondary node crosses the cell to those gates either way.

.. list-table:: Distance between the centres of the drain contacts of the sensitive pairs
   :header-rows: 1

   * - Pair
     - Devices
     - Distance
   * - Q1-Q2, PMOS-PMOS
     - M1, M11
     - 4.9 um
   * - QB1-QB2, PMOS-PMOS
     - M3, M14
     - 4.9 um
   * - Q1-QB1, PMOS-PMOS
     - M1, M3
     - 7.6 um
   * - Q1-Q2 and QB1-QB2, NMOS-PMOS
     - M12, M11 and M13, M14
     - 3.5 um
   * - Q1-QB1, NMOS-PMOS
     - M12, M3 and M13, M1
     - 4.7 um

Q2 and QB2 have no NMOS junction. The NMOS drains of Q1 and QB1 are close (the diffusions of M2 and M13,
and of M12 and M4, are 0.27 um apart), but an NMOS junction only pulls its node down, and Q1 and QB1 hold
opposite values, so such a pair can move only the node that holds 1, as a single strike does.

Column and array
----------------

``shield_column`` is 16 cells on one bitline pair, row 0 at the bottom, and ``shield_array`` is 16 by 16
cells. The rails of the rows are separate pieces of metal1, so both tilings add two metal2 straps left of
column 0, one joining every VDD rail and one every VSS rail. The column is 10.26 um by 96.0 um
(984.96 um2) and the array 148.26 um by 96.0 um (14,233 um2).

The column and array netlists in ``cells/`` hold no wire capacitors. Every bench that simulates the
column or the array runs the extracted layout, with its own wire capacitance, so the estimates that the
schematics carried before the core was drawn are gone. ``make extract`` takes Magic's extraction of the
column and array (``signoff extract``) and moves to ground every coupling capacitor that no single cell owns,
keeping the coupling inside each cell and between a cell and its own row lines. The full coupling made the
macro benches twice as slow, because the bitlines then disturb every idle cell (see the failure notes).

Extraction showed that those estimates were low, because the drawn cell is larger than the 6 um by 4 um that
they assumed.

.. list-table:: Wire capacitance, estimate against extraction (``signoff run signoff/core.toml``)
   :header-rows: 1

   * - Net
     - Schematic estimate
     - Extracted
   * - BL of the column
     - 12.8 fF
     - 20.2 fF
   * - BLB of the column
     - 12.8 fF
     - 16.0 fF
   * - BL of column 7 in the array
     - 12.8 fF
     - 22.8 fF
   * - WL of a row in the array
     - 19 fF
     - 38.9 fF
   * - WLC of a row in the array
     - 19 fF
     - 43.8 fF
   * - WLB of a row in the array
     - 19 fF
     - 31.0 fF

The extracted figures count wiring only, coupling to every other net included. Device junctions and gates
come from the device models in both cases.

Verification
------------

``signoff/core.toml`` is a configuration of kind analog with the corners of the specification (tt,
ss_cold and ff_hot). The results below come from one ``signoff run -j 2 signoff/core.toml``, which ended in
SIGNOFF PASS after 1 min 51 s of wall time, the planted fault included.

.. list-table:: Checks
   :header-rows: 1

   * - Check
     - shield_cell
     - shield_column
     - shield_array
   * - DRC, KLayout deck and Magic full rules
     - clean
     - clean
     - clean
   * - LVS
     - 14 devices, 7 ports
     - 224 devices, 52 ports
     - 3,584 devices, 82 ports
   * - Area
     - 55.2 um2
     - 984.96 um2
     - 14,233 um2
   * - Extracted wiring, all nets
     - 18.0 fF
     - 297 fF
     - 4,432 fF

DRC, LVS and extraction of all three blocks take about 20 s. Antenna and density rules are not run.

.. list-table:: Rows, every one on the extracted netlist
   :header-rows: 1

   * - Row
     - Bench
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - cell_seu_100fc
     - seu
     - 0 upsets
     - 0
     - 0
     - 0
   * - cell_seu_1pc (stretch)
     - seu
     - 0 upsets
     - 0
     - 4
     - 0
   * - column_read
     - column_read
     - 0 errors
     - 0
     - 0
     - 0
   * - array_area
     - layout
     - 14,950 um2
     - 14,233 um2
     -
     -

The seu bench is the one that ``signoff/sram.toml`` runs, a two-row slice of 32 cells with the WL drivers
and precharge as schematics. In ``core.toml`` every cell of the slice is the extracted cell, and the
bench's row-line capacitors (``c_row_wire``, 19 fF for the schematic) are set to zero, because each
extracted cell carries its own piece of the row lines. It takes about 25 s a run. The secondary levels that it prints show what the wiring costs:

.. list-table:: Secondary levels at the end of a write, seu at ss_cold
   :header-rows: 1

   * - Netlist
     - Secondary 1
     - Secondary 0
     - Gap
     - Written main 1
   * - schematic
     - 0.925 V
     - 0.548 V
     - 0.377 V
     - 1.487 V
   * - extracted
     - 0.898 V
     - 0.631 V
     - 0.267 V
     - 1.026 V

Both miss the 0.4 V gap of the level budget, which the write assist is meant to recover. The extracted cell
still holds through every 100 fC strike at all three corners, but four cells upset at 1 pC at ss_cold,
where the schematic cell held. The written main 1 is 0.46 V lower on the extracted cell, because Q1
carries 4.4 fF of wiring, most of it the metal1 track that crosses the cell to the gates of M7 and M8. It
is still well above the threshold of the outer NMOS that it drives.

``column_read`` (``benches/column_read.sp``) reads the cell of row 14 holding 1, the cell of row 15 holding
0 and row 14 again, through the schematic precharge, the mux group of one data line, an untrimmed sense
amplifier and the output latch. WL comes from the macro's ``wl_driver`` and SAE from its ``sense_timing``
delay line, both started by one buffered WL_EN, and the other 15 cells of each row line are capacitors.
The row counts wrong values of Q and cells that flipped. The decoder's delay is left out, so WL rises early
against SAE and the bitlines are close to full swing at SAE (1.52 V at ss_cold). The bench therefore shows
that the extracted column reads both values without disturbing them, and says nothing about the sense
margin, which ``column_mc`` judges. A run takes about 20 s.

The array row holds the drawn pitch. The bound is the drawn area with 5 % added.

Planted fault
~~~~~~~~~~~~~

``tests/faults/cell_wlc_contact_on_wl.patch`` moves the contact of the WLC gate stubs of M12 and M13 onto the
WL track in ``layout/shield_cell.tcl``. The patched cell is still DRC clean, but M12 and M13 then switch
with WL and WLC drives no gate. ``make layout`` rebuilds the three blocks, and LVS fails on each of them, so
the fault is caught (faults check, 17 s).

Building
--------

.. list-table:: Make targets
   :header-rows: 1

   * - Target
     - What it builds
   * - ``make layout``
     - ``build/layout/*.gds`` and ``*.mag`` of the cell, column and array, with Magic's DRC count in each log
   * - ``make doc/shield_cell.png``
     - the cell plot above
   * - ``make all``
     - everything CI needs, the layout included

A tiling script must save only its own cell. When the column script rewrote the generated devices as
well, it wrote them without Magic's half-lambda scale, and the array read every device back 5 nm smaller on
each side, which broke DRC and LVS everywhere.

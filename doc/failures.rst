Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix that went in.

Inner PMOS in hvt
-----------------
With hvt devices for M1 and M3, a written 1 at ss_cold reached only 0.84 V when WL fell and took 51 ns to reach
90 %. The secondary 0 of 0.51 V leaves a device with a threshold of 0.99 V off. M1 and M3 are now standard-threshold
devices at w 0.6, and the same write takes 7.4 ns.

WLC closing before WLB
----------------------
When WLC falls with or before WLB rises, its edge pulls QB3 down through the cut-off PMOS that is still open and
drags the secondary 1 down by about 30 mV at ss_cold. The WL driver now takes WLB straight from its NAND and
derives WLC from WLB, so WLB always rises about 135 ps before WLC falls.

Wide cut-off PMOS
-----------------
A cut-off PMOS of w 0.84 injects enough channel charge when WLB rises to push the secondary 1 to 2.3 V at
ff_hot. M11 and M14 are now the smallest lvt devices (w 0.42, l 0.35). The secondary 1 still reaches 2.09 V at
ff_hot, which is above the 1.95 V oxide limit, and stays an open item.

Capacitance bound
-----------------
With M5 and M7 at l 0.15 the ratio (C(Q2) + C(Q3)) / C(Q1) was 0.478, above the 0.45 bound. They are now l 0.8,
which gives 0.305 with the main node at 0 and 0.419 with it at 1.

Strikes stepped over
--------------------
The EXP current sources of the seu bench set no breakpoints. With a 2 us maximum step the simulator jumped from
25 ns to 61 ns and printed 0 upsets without applying a strike. The bench now carries a PWL marker with a corner
at every strike time.

Comparisons in control code
---------------------------
In ngspice control code `<` and `>` redirect to files. The first seu bench therefore wrote files, left its
comparison undefined, and printed 0 upsets without judging. The bench now uses `lt` and `gt`, sums per-cell pass
flags, and counts a missing flag as an upset.

One Icarus run per ngspice
--------------------------
A second d_cosim instance stops with "This VVP simulation has already run and can not be reused". The controller
and the bench processor therefore share one Icarus top (tb/bench_cosim.sv), which keeps the controller's own
wrapper unchanged inside it.

Output vector one bit short
---------------------------
The bench top declared 53 output bits for 54 signals, which dropped READY, so the processor never saw the macro
ready. A behavioural run in Icarus showed it before any transistor run, and the vector is now 54 bits.

Operating point of the whole macro
----------------------------------
With gmin at 1e-15, or with initial conditions on every cell, the operating point of the macro had not converged
after 7 minutes. The macro benches now start the transient from the initial conditions (uic), with every cell and
output latch given its state, and spend their first two cycles in reset.

d_cosim vectors over 32 bits
----------------------------
A d_cosim instance running Icarus hangs at its first event when a port vector is wider than 32 bits (a 33-bit
counter hangs, a 24-bit one runs). The first bench top put the controller and the bench processor behind one
54-bit output, and the macro benches stalled at 31 ns. The processor side is now generated in Icarus ahead of the
run (tb/stimulus.sv writes PWL sources and the checks), and d_cosim holds the controller's own 7-in, 27-out
wrapper.

Symmetric latches under uic
---------------------------
With every node starting at 0 V, the StrongARM outputs rise together from ground and the output latch sits
metastable, with Q near 0.46 V. The macro benches now also give the StrongARM outputs and drains their
precharged level.

Measures that name other measures
---------------------------------
`.meas ... find v(BL0,BLB0) at=t_sae1` stops ngspice with "Undefined parameter": `at=` takes no measure result.
column_mc now uses `find ... when v(sae)=... td=...`.

Supply read as a parameter
--------------------------
The whole macro read 0 on every bit, and in the column bench the periphery stayed near 0.2 V. The sram_periphery
line had 130 nodes with VDD at the 129th place. On a subcircuit line of 100 nodes or more ngspice reads a node at
the hundredth place or beyond that is named like a parameter as that parameter, so VDD became a new node `{vdd}`
and the periphery and array floated at 0.3 to 0.6 V with no warning. A 0 V meter in the column bench had hidden it
there, because it renamed the node to VDD_COLUMN. Supply and ground now come first on sram_periphery and sram256,
definition and instance, the column bench's meter is gone, and a pytest case fails on any subcircuit line of
cells/ or benches/ with a node named like a parameter at the hundredth place or beyond.

Current trim units
------------------
Trim devices switched in beside the input pair moved the offset by 15 to 50 mV a unit, and channel charge drawn
from the drain as the tail fell changed the step, even its sign, between corners. Long units held their size over
corners but compressed at ss_cold. The trim is now a set of small switched PMOS capacitors on the input-pair drains,
with a fixed capacitor per drain to set the step. The step is 1.41 mV at ss_cold and 2.97 mV at ff_hot, so the
range at ss_cold is 19.5 mV, not the planned 30 mV.

Latch offset
------------
With 0.42/0.15 precharge devices on OUT and OUT_N, latch NMOS mismatch reached the input at 1.0 to 1.4 times and
gave 9 to 16 mV of sigma. Precharge devices of 1/1 delay the latch, which brings that share to about 0.2.

NAND latch on the StrongARM outputs
-----------------------------------
A NAND latch loads the two outputs differently depending on the value it holds, and the offset followed the
previous decision by about 0.6 mV. Inverters now buffer the outputs ahead of a NOR latch.

Drain precharge after a code change
-----------------------------------
With slow (1/1) drain precharge, a trim code change at the clock edge left 44 mV of drain imbalance at SAE and
wrong calibration decisions. The drain precharge is now 1/0.15.

Straight-line read model
------------------------
The model dV = I t / C gave 4.6 V at 1 ns at tt against 1.75 V from the transistors, because the bitline
bottoms out before SAE. The model now integrates the discharge with I(V) and Q(V) from block runs (see the read
model note).

Strobes racing the row address
------------------------------
With a fixed kit delay cell opening the strobes, wrong rows' SEL reached 1.49 V at ss_cold, because
dlygate4sd3_1 barely slows with the corner while flops and gates slow by 2.2 times. The strobe window now opens
through a copy of the row-address path.

Net names colliding by case
---------------------------
Internal nets of the control block named like its ports (we, acc, cut) merged with them, since ngspice ignores
case. Internal nets now carry suffixes (_q, _gate, _cycle).

Runs killed for memory
----------------------
Each ngspice run that loads the SKY130 models holds about 4 GB. With eight runs at once on a 24 GB machine the
kernel killed one macro_function run in CI (exit -9). `make signoff` now gives signoff as many cores as memory
allows at 4.8 GB a run.

Column bench with the whole periphery
-------------------------------------
The first column bench instantiated the macro's whole periphery (about 2,200 transistors) around one column. With
the supply repaired it ran for over 30 minutes at ss_cold and 1.5 V without finishing. The bench now holds one
column with its own precharge, mux slice, write driver, amplifier and output latch, the control block, decoder,
sense timing and three wl_drivers, and stands capacitors in for the rest (about 1,600 transistors). It takes 2.4
to 3.8 CPU minutes a run, which is still two to four times the planned 1.2 minutes (see the bench timing note).
A shorter run (15 cycles against 20) and a harness without the unused trim buffers cut the iterations by 23 %
and the transistors to 1,709. A tighter chgtol, which the shorter deck needed to stay within 2 % of its
reference, took back half of that, and a run at ss_cold still takes 3 to 4 CPU minutes on a loaded machine.
This is not fixed. Every cycle costs about the same, the control block alone is 846 transistors, and solver settings
that cut the time further moved single reads by more than 2 %.

Data line left low by a write to a neighbour
--------------------------------------------
A write to column 1 of a word drives DL0 or DLB0 to ground through mux slice 1. Only the precharge of column 1
restores it, through that slice, before the clock edge switches the mux back to column 0. A bench that kept
column 0's slice alone and lumped the others into capacitors would have shared that low data line with BL0 at
the next read. The column bench keeps all four precharge cells and mux slices of the data line.

Column bench lighter than the array
-----------------------------------
The column bench simulates the extracted shield_column alone, where BLB lies at the edge of the layout and
carries 16.0 fF of wire. In the extracted array, column 1 lies beside BLB0, which carries 22.2 fF (9.7 fF of it
to BL1). A read of 1, which discharges BLB0, therefore saw 6.2 fF less on its falling line than in the macro,
about a fifth of the line. The bench now puts the 6.2 fF difference on BLB0 to ground, next to the extracted
loads of the absent columns and row lines. With both, the least differential of the nominal run at ss_cold and
1.5 V fell to 613 mV, and the reads of 1 fell by about 190 mV.

Written 1 below half the supply at 1.35 V
-----------------------------------------
In the nominal column_mc run at ss_cold and 1.35 V, Q1 of a cell just written to 1 stood at 0.66 V at the end
of its cycle, below the 0.675 V that the cell check asks for, in both writes of 1 (rows 15 and 0). The reads
that follow return 1, with 93 mV of differential. The previous deck, with its 20 cycles and the schematic
estimates of the loads, gave the same two failures and 0.67 V, so neither the shorter run nor the extracted
loads caused it. The extracted cell's written 1 was already low at 1.5 V (Core layout, Verification).

Waveforms of a copy of that run show how the write of row 15 ends. While WL is high (187.1 to 194.9 ns) QB1
falls to 0 within a nanosecond, but Q1 reaches only 0.60 V, about as high as the access NMOS passes a 1.
The pull-up through M5 and M1 adds little, because M1's gate QB2 stays at the 0.55 V that the cut-off PMOS
leaves. When WLC falls at 196.3 ns it pulls Q1 down from 0.60 to 0.47 V, through 0.82 fF between the WLC track
and the Q1 track, which run in metal1 0.19 um apart. Q1 then climbs at about 30 mV/ns and is at 0.673 V at the
check (204 ns).

Three changes were tried at ss_cold and 1.35 V without mismatch. The first was built and run with ``signoff sim
build/runs/dev.toml column_mc --corner ss_cold --samples 0 --at vdd=1.35`` (a copy of signoff/sram.toml with a
15-minute limit), the other two in copies of that run with the extracted column netlist edited.

.. list-table::
   :header-rows: 1

   * - Change
     - Failures
     - Q1 at the two checks
     - Least differential
   * - as built
     - 2
     - 0.673, 0.672 V
     - 92 mV
   * - WLC in metal3 (WLC to Q1 0.36 fF)
     - 0
     - 0.694, 0.694 V
     - 93 mV
   * - M5 and M7 at l 0.4 (netlist copy)
     - 0
     - 0.707, 0.705 V
     - 80 mV
   * - M1 and M3 in lvt at l 0.35 (netlist copy)
     - 0
     - 1.350, 1.350 V
     - 91 mV

WLC in metal3 passed the checks for keeping a cell change: ``signoff run signoff/core.toml`` ended in SIGNOFF
PASS, seu at 100 fC had no upset at tt, ss_cold and ff_hot, and column_mc at 1.5 V had no failure, with a least
differential of 243 mV at ss_cold and 617 mV at ff_hot. It is still not kept, because seu at 1 pC at ff_hot
(signoff/sram.toml) then upset cell xb5, which the built cell holds. QB2 of that cell is struck to 4 V beside
Q1 = 1, Q1 floats between M1 and M6, and it flipped between 10 and 20 us, before the row's next operation at
27.3 us. The metal3 WLC takes 0.46 fF off Q1, but the cell still flipped in a copy of that run with 0.46 fF
put back from Q1 to VSS, so the cause is not found. Before this change is made again, that upset must be
understood, and the row needs its 40 samples, because the nominal margin is only 19 mV.

Shorter M5 and M7 raise the written 1 but cost 12 mV of read differential, against a 100 mV budget.
Low-threshold M1 and M3 complete the write to the full supply, but the same change in a copy of the
seu run at ss_cold (extracted cell, 100 fC) upset cells xa1, xa2, xa9 and xa10, every one a strike that pulls
a main node at 1 down. M7 then turns on, and an lvt M3 conducts with its gate at the secondary 1 of about
0.9 V, which a standard-threshold M3 does not. At ff_hot and 1 pC that copy held every cell.

Freshly written secondary level and the truncation error
--------------------------------------------------------
With `xtrtol=7` the column bench moved single reads' bitline differential at SAE by up to 48 % against a run
with a 9.7 ps maximum step, while the smallest differential over the run moved by less than 1 %. The cause is
the default chgtol of 1e-14 C, which sets the truncation error allowed on nodes holding less charge than that,
such as the secondary nodes and the inner nodes of the delay cells. The secondary 1 that a write leaves rises
along the slow tail of the cut-off NMOS, its level sets the read current of the next read, and the coarse steps
left it wrong by tens of millivolts. With chgtol at 3e-15 and xtrtol at 2 every read stays within 1.6 %.

Reference run stopped at 67.5 ns
--------------------------------
The reference run of the column bench with a 10 ps maximum step stopped with "timestep too small" at 67.5 ns,
a clock edge that lies exactly on the 10 ps grid, where an XSPICE breakpoint and the clock's own breakpoint fell
within 1e-23 s of each other. A maximum step of 9.7 ps runs to the end, so the reference uses that.

Kickback on the read bitlines
-----------------------------
When SAE rises, the 8 um input pair of the StrongARM couples the fall of its tail and drains onto DL and DLB,
and the open mux slice passes it to the floating bitlines. In column_mc the high bitline falls by 157 to 192 mV
between SAE and the decision (OUT or OUT_N at half the supply) at 1.5 V, which is 11 to 16 % of the nominal
differential and up to 33 % of the least differential over eight mismatch samples at ss_cold. Most of it is
common to both lines, but not all. At ss_cold and 1.35 V, waveforms of the nominal run show the high line
falling by 135 to 151 mV and the low line by 87 to 115 mV, so a read that starts with 88 mV reaches the decision
with 49 mV. No read failed, at 1.5 V over eight samples at each corner or at 1.35 V without mismatch.

The control now gates every column select with SAE, so the selected mux slice opens only while SAE is low. CSEL
falls one gate after SAE and CSELN rises two gates after it, about when the amplifier's own buffer turns its
tail on, so a small part of the kickback still reaches the bitline before the slice is off. In column_mc
(extracted column, 1.5 V, two samples a corner) the high bitline now moves by at most 13.1 mV at ss_cold and
42.0 mV at ff_hot between SAE and the decision, which is 4.6 % and 5.1 % of those reads' differential.

Freshly written cell at 1.35 V
------------------------------
At ss_cold and 1.35 V without mismatch, a cell written to 1 has Q1 at only 1.02 V at the end of its write cycle,
and the read in the next cycle gives 88 mV of bitline differential at SAE, against the 100 mV budget, with WL to
SAE at 4.6 ns. Reads of a cell that has held its value for a cycle or more give 139 to 166 mV. The cause is the
slow completion of a written 1 through M7 and M3 at low supply. The proposed fix is the write assist on WLC and
WLB that is already listed as open, or wider M1 and M3; neither the cell nor the row driver is changed here.

WLB beside the secondary track
------------------------------
In the first drawn cell WLB ran in metal1 next to the metal1 track of Q2 and QB2 and coupled 0.35 fF into
each. WLB rises by the full supply at the end of every write and restore, after the cut-off PMOS has left
Q2 floating, so the secondary 0 came out 0.16 V higher than in the schematic (0.707 V at ss_cold). The
seu bench on the extracted cell then counted 4 upsets at ss_cold and 1 at ff_hot for 100 fC, every one a
strike raising a main node that held 0, whose inner NMOS gate sits at that secondary 0. With the two
coupling capacitors removed from the extracted netlist the same run counted none. WLB now runs in metal3,
the coupling is 0.13 fF, and the extracted cell has no upset at 100 fC at any corner (secondary 0 of
0.631 V at ss_cold). At 1 pC it still upsets 4 cells at ss_cold, which the schematic cell does not.

The four 1 pC upsets (cells xa0, xa3, xa8 and xa11, fresh and aged) are all strikes that raise a main node
holding 0, and the cause is the wiring between each main node and its own secondary node, 0.283 fF from Q1
to Q2 and 0.277 fF from QB1 to QB2. In a copy of the run at ss_cold with waveforms, the strike on Q1 of xa0
drives Q1 to 4.4 V and couples Q2 from 0.64 to 1.13 V within 0.1 ns. Q2 is the gate of M4, and with M7 cut off
by Q1 above VDD nothing holds QB1 up, so M4 and M8 pull it from 1.5 to 0.96 V in 0.3 ns and to 0.33 V in 20 ns.
M6 is then off, Q1 stays at 2.0 V and the cell has flipped. Copies of the extracted netlist with those two
capacitors scaled gave 0 upsets at 0.7 and 0.5 times their value and with both removed, so a cut of about a
third in both is enough. Moving the secondary tracks 0.16 um further from the main tracks lowered Q1 to Q2
only from 0.283 to 0.275 fF (and broke DRC), so most of the coupling probably sits where each main node's gate
strap crosses its own secondary track.

Three changes were tried, the layout ones with ``signoff sim signoff/sram.toml seu --corner ss_cold --at
qstrike=1e-12`` and the device one in a copy of that run. None is kept.

.. list-table::
   :header-rows: 1

   * - Change
     - Upsets at 1 pC, ss_cold
     - Secondary gap after a write
     - Why not kept
   * - as built
     - 4
     - 0.237 V
     -
   * - WLC in metal3 (see the written 1 at 1.35 V)
     - 4
     - 0.256 V
     - no effect on this row, one new 1 pC upset at ff_hot
   * - WLC in metal3 and Q2 on a metal2 track in the right half (Q1 to Q2 0.200 fF, Q2 to QB1
       0.362 fF, WLB to Q2 0.151 fF)
     - 2 (xa3, xa11)
     - 0.232 V
     - the strikes on QB1 still upset, and the left half has no free layer for QB2
   * - M2 and M4 at l 0.35 (copy of the extracted netlist)
     - 0
     - 0.209 V
     - not drawable in the present NMOS row (0.1 um short of the diffusion spacing to M6 and M8), and it
       would weaken both read paths (not measured)

At l 0.25 the same netlist copy still upset 4 cells. The fix that remains is a re-placed cell in which neither
secondary track crosses the gate strap of its own main node, or longer M2 and M4 with the NMOS row spread by
0.2 um and the column bench rerun for the read current.

Upset in hold at sf, 85 C and 1.5 V
-----------------------------------
At the crossing sf_hot_1v5 a 100 fC strike on QB2 of a cell holding Q1 = 1 (seu, cell xb5, fresh hold) lifted
QB2 from 0.41 V to 2.1 V. With QB2 high, M1 cuts the pull-up of Q1 and M2 opens its pull-down, so Q1 floats.
It sagged to 1.31 V within 1 us and had flipped to 0 by 100 us, long before the next restore of the row. At ff,
fs and the other crossings the same strike held. This needs a cell change, which is not made here: either
restore the row well within the time Q1 survives a struck secondary at sf_hot (shorter restore interval), or
make the off pull-down of Q1 leak less than the off pull-up (longer or higher-threshold M6 and M8), then rerun
seu at every corner.

Secondary 1 above the oxide limit at further crossings
------------------------------------------------------
The highest secondary 1 in a write reached 2.10 V at ff_hot_rc_high and 2.01 V at sf_hot_1v95, against the
1.95 V oxide limit, as at ff_hot. The cause is the channel charge of the cut-off PMOS when WLB rises. The fix
is the open oxide item: less charge kick on Q2 and QB2, or a lower WLB swing.

Secondary gap at ss with low passives
-------------------------------------
At ss_cold_rc_low the secondary gap after a write was 0.377 V against the 0.4 V budget, the same as at
ss_cold, because no block holds a kit resistor or capacitor. Write assist on WLC and WLB is the fix, as at
ss_cold.

Trimmed offset at the crossings judged as a unit slip
-----------------------------------------------------
Without mismatch, sa_offset prints a trimmed offset of 0.125 mV (its bisection step). signoff sim took that as
a figure printed without its prefix and did not judge it in the first crossing runs. The crossing configuration
now lists the figure in the bench's as_printed.

Restore interval against a struck secondary 0
---------------------------------------------
On the extracted cell the upset of sf_hot_1v5 is gone (the cell held for the seu bench's whole hold of 575 us),
but the same strike upset a cell at fs_hot_1v95: QB2 of cell xb5, holding 0 beside Q1 = 1, was lifted to
2.64 V, and Q1, floating between M1 and M6, stayed above 1.78 V for 300 us and flipped at 312 us (waveforms of
a copy of the crossing run ``signoff sim crossings/sram.toml seu --corner fs_hot_1v95``). The bench held each
row for 575 us before its next operation, which is not what the controller does. With a restore interval of
4,096 cycles a row waits at most 4,354 cycles (108.85 us at 40 MHz) for its restore, only 2.9 times less than
the 312 us. The restore interval is now 1,024 cycles (25.6 us), so a row waits at most 1,090 cycles (27.25 us),
under a tenth of the time Q1 outlasts the strike. The seu bench now follows every write with the row's next
operation 27.29 us later, and the aged strikes land just before it. With both changes fs_hot_1v95 has no upset
and the only crossing with upsets is sf_cold_1v5 (below). A restore now comes every 64 cycles instead of every
256. The controller went through the flow again with 13.4 ns of setup slack, 0.077 ns of hold slack and no
violation (``signoff sim signoff/sram.toml ctrl_flow``).

Upsets at sf, -20 C and 1.5 V on the extracted cell
---------------------------------------------------
At sf_cold_1v5 the extracted cell upsets 4 times at 100 fC (cells xa0, xa3, xa8 and xa11), where the schematic
cell had none. Every one is a strike that raises a main node holding 0, so the inner NMOS that the secondary 0
drives (M4 or M2) must stay off. The write leaves a secondary 1 of 0.957 V and a secondary 0 of 0.629 V, a gap
of 0.328 V against the 0.4 V budget, and the secondary 0 reaches 0.726 V within a restore interval of hold. The
written main node is at 0.92 V when WL falls (1.25 V on the schematic), because the extracted Q1 is slower to
complete through M5 and M1. This is the level budget of the open write assist item, at a crossing where the
cut-off NMOS passes little and the cut-off PMOS holds the 0 high. The three row-driver changes of the next entry
left all 4 upsets in place (gap 0.319 to 0.354 V), so the fix is write assist or a cell change. The periphery
bench fails at the same crossing for the same slow completion: cell xcell5, written to 1, has Q1 at 1.01 V
when its read starts, 11 ns after WL falls, below the 1.2 V check, and reaches 1.44 V only by the end of the
run. That read still split the data lines by 1.51 V.

Secondary gap at ss_cold on the extracted cell
----------------------------------------------
On the extracted cell the gap after a write is 0.237 V at ss_cold and ss_cold_rc_low (0.345 V after a restore),
against 0.4 V. Three changes of the WLB driver in wl_driver were tried, each with seu at ss_cold and ff_hot
(signoff/sram.toml) and at sf_cold_1v5 (crossings):

.. list-table::
   :header-rows: 1

   * - WLB driver
     - Gap after a write at ss_cold
     - Gap after a restore at ss_cold
     - Gap and upsets at sf_cold_1v5
     - Highest secondary at ff_hot
   * - as built (XP4 and XP5 w 2.0)
     - 0.237 V
     - 0.345 V
     - 0.328 V, 4
     - 1.864 V
   * - slow rise (XP4 and XP5 w 0.42)
     - 0.295 V
     - 0.349 V
     - 0.334 V, 4
     - 1.835 V
   * - slower rise (XP4 and XP5 w 0.42, l 0.6)
     - 0.282 V
     - 0.368 V
     - 0.354 V, 4
     - 1.819 V
   * - high level one threshold below VDD (NMOS pull-up)
     - 0.232 V
     - 0.341 V
     - 0.319 V, 4
     - 1.724 V

A slower WLB keeps the cut-off network open for about 3 ns longer after WL falls and gains up to 58 mV, but it
also lowers the written main node at ss_cold from 1.12 to 0.99 V. A smaller WLB swing takes 0.14 V off the
highest secondary at ff_hot but does nothing for the gap, since the secondary 1 drops with the secondary 0. The
levels are set by the thresholds of the cut-off pair at 1.5 V, so no edge or level between ground and VDD on
WLB gives 0.4 V. Write assist needs WLB below ground or WLC above VDD, and a bootstrap that swings by a fixed
share of VDD would take the 0.3 V it needs at 1.5 V to about 0.4 V at 1.95 V, which puts 2.2 to 2.3 V across
the cut-off devices and the driver's own gates. The assist must therefore be limited by the supply, which one
row driver cannot do alone. The driver is left as built.

Secondary 1 in a write on the extracted cell
--------------------------------------------
On the extracted cell the highest secondary 1 in a write is 1.864 V at ff_hot and ff_hot_rc_high and 1.791 V at
sf_hot_1v95, below the 1.95 V oxide limit, where the schematic cell reached 2.09, 2.10 and 2.01 V. The drawn Q2,
Q3 and their wiring hold more charge, so the channel charge that the cut-off PMOS gives up when WLB rises moves
them less. A secondary 1 that a strike has lifted above VDD is the exception. The cut-off NMOS cannot pull it
back below VDD, so it stays above the limit through the next restore or write of its row and only leaks down in
hold. In copies of the seu runs at ff_hot and fs_hot_1v95, a secondary 1 struck 27 us before the restore of its
row sat at 2.14 V and peaked at 2.16 to 2.17 V in that restore (cell xa5), and one struck 16 ns before sat at
2.46 V (cell xa13). A struck secondary 0 of the 575 us run took about 100 us to leak from 2.64 V to 1.98 V. That
is a stress of up to about 100 us per strike, not of normal operation.

Secondary levels of the column bench before the first write
-----------------------------------------------------------
The column bench at tt printed secondary_high0 and secondary_high4 at 2.34 and 2.32 V, where its other level
measures were 1.43 to 1.46 V. Each is measured as a marked write starts, and these two are the first writes of
rows 15 and 0, whose cells start from initial conditions with QB2 at VDD. A copy of the bench with extra
measures (``signoff sim`` of a copy of the configuration with 10 minutes, tt, ``--samples 0``) showed QB3 of
cell 15 at 2.55 V 4 ps into the run and QB2 at 2.45 V after 0.1 ns, as the nodes without initial conditions
settle, and QB2 of both cells still at 2.39 V at 20 ns, long before any access. No row line moved by more than
0.1 V in that time, and WLB15 stayed at VDD until the first write at 231 ns. The two figures are therefore the
bench's start-up state and not a level that a write leaves. The extracted cell has no such overshoot at tt in
normal operation (highest secondary 1.47 V in seu at tt). The column bench should start QB2 and QB3 of rows 0
and 15 at the levels a write leaves, or leave the first write of each row out of its level measures. It belongs
to another block and is not changed here.

Trimmed offset at ss, -20 C and 1.95 V
--------------------------------------
Judged at last, sa_offset at ss_cold_1v95 trimmed all four amplifiers to code -8 with no offset at their
inputs, which left 15.875 mV against the 5 mV limit, and it gave codes 8 and -8 for +10 and -10 mV.

Waveforms of a copy of the crossing run showed a race in the bench, not in the amplifier. The controller's trim
lines cross half the supply 1.2 ns after CLK (d_cosim's output delay and the bridges), and the drains need
about 1 ns after a code change to settle. The bench took SAE from CLK through five dlygate4sd3 cells, which
fire 1.17 ns after CLK at this crossing, so every calibration decision was taken while the new code was still
arriving. With DL = DLB the amplifiers decided 0 at codes 0 and -8 and 1 at -12, -10 and -9, and the
controller kept bit 3 alone. Held at -8, the code moved the offset past the 16 mV bisection window, so the
trim units themselves worked.

The bench now fires SAE from its own pulse source 3 ns after the clock edge at every corner, about where the
macro's dummy read puts it at ss_cold. Results, nominal, ``--samples 0``:

.. list-table::
   :header-rows: 1

   * - Run
     - Offset after trim
     - Codes for +10 and -10 mV
   * - crossing ss_cold_1v95, delay-cell SAE
     - 15.875 mV
     - 8, -8
   * - crossing ss_cold_1v95, SAE at 3 ns
     - 0.125 mV
     - 3, -3
   * - ss_cold (signoff/sram.toml), SAE at 3 ns
     - 0.125 mV
     - 7, -7
   * - ff_hot (signoff/sram.toml), SAE at 3 ns
     - 0.125 mV
     - 2, -2

The trim steps that the ss_cold and ff_hot runs measure are 1.0 to 1.5 mV and 1.8 to 3.5 mV. The crossings
ff_hot_1v5, fs_hot_1v95 and sf_cold_1v5, rerun with the new SAE, also trimmed to 0.125 mV, and the first and
last gave the codes for +10 and -10 mV that they gave before (4 and 7). Note that the
macro benches run the same controller with the same 1 ns output delay, so a dummy read whose SAE comes less
than about 2.2 ns after CLK would meet the same race.

Extracted array twice as slow
-----------------------------

With the drawn array in place, macro_read at tt had not finished after 27 CPU minutes, where the same deck took
507 s of analysis with all of the array's coupling moved to ground, and macro_function at tt was stopped after
115 CPU minutes, against 2,961 s on the schematic array with wire estimates (signoff sim runs, two to six runs
sharing the machine). Magic extracts 27,449 coupling capacitors in the array, most of them a few
hundredths of a femtofarad between a bitline or a neighbour and the nodes of every cell. Every precharge and
read then moves the nodes of all 256 cells a little, so ngspice's device bypass no longer skips the idle ones.
The column and array are now simulated from ``layout/decouple.py``, which keeps the coupling inside each cell
and between a cell and the row lines of its own row (WLB into Q2, for one) and moves every other coupling
capacitor to ground on both of its nets, so no net loses capacitance.
With that, macro_read at tt took 730 s of analysis and gave 2.08 ns of access (signoff sim, with the resized
delay line), and the column bench at ss_cold moved by 1.2 % in its least differential and 0.2 % of the
differential in kickback against the full coupling.

Read current measured low on a ramped bitline
---------------------------------------------
The model bench takes the read current against the bitline voltage from a cell whose bitline is ramped by a
source. The bitline's own capacitance adds C dV/dt to the source current, so the down ramp alone read the current
4 % low at ss_cold and put the model's differential 5.4 % under the transistors. The deck now ramps down and back
up, and the model takes the mean of the two, which brought the ss_cold error to 4.2 % (``signoff sim`` of the
model bench).

Offset of a decision that follows the previous one
--------------------------------------------------
The model bench's offset deck first precharged the amplifier for only 2.5 ns between decisions, and the offsets it
found followed the previous decision. Precharge times of 2.5 or 7.5 ns moved the offsets by up to 1 mV at ss_cold
against 17.5 ns. The deck now precharges for the 15 ns of the real cycle's low half.

Read failures at ss_cold from the read-current spread
-----------------------------------------------------
With its inputs measured at the corner, the model gives a failure probability of about 1e-3 per read at ss_cold
and 1.5 V, before and after trim alike. The read current of a freshly written cell spreads by 35 % over the 32 cells
of the bench's mismatch sample (the weakest drew 3.1 uA against 14.9 uA), because the secondary 1 that a write
leaves drives the read pull-down M2 and the secondary levels are only 0.24 V apart at that corner. The column
bench's 40 samples, 80 read cells, had no failure and at least 211 mV at SAE, which does not contradict 1e-3. The
model takes the spread as normal far beyond its sample. The fix is the write assist that the level budget needs
(open), and a larger sample would pin the tail down. Not fixed here.

Calibration reads racing the trim lines
---------------------------------------
The controller changed the trim lines at the rising edge that opened the dummy read judging them. Inside
ngspice, d_cosim answered 1 ns after its clock input (its default output delay), and the bridge and a kit buffer
brought the lines to the amplifiers 1.14 to 1.17 ns after CLK, while the macro's own SAE comes 1.16 ns after CLK
at ff_hot. A column_mc run at ff_hot without mismatch, its deck rerun with the trim lines written out, showed
every calibration read firing SAE 1.162 ns after CLK, with T3 changing 23 ps before it and T4 6 ps after it. The
sa_offset bench met the same race at ss, -20 C and 1.95 V, and its move to an ideal SAE 3 ns after CLK only hid
it. Silicon would race too, because the routed controller's outputs leave it 0.46 to 0.60 ns after CLK at the
flow's fast library and the amplifier's drains need about 1 ns after a code change.

The controller now holds each new code for two dummy reads and judges only the second, so the code has a whole
cycle to settle before the SAE that decides on it. Calibration takes 11 cycles in place of 7. The flow holds the
trim lines to settling 1 ns before the next edge, and d_cosim in every bench answers after 2.7 ns, the routed
controller's latest output at the slow library. sa_offset now fires SAE from the control block and the delay
line as a dummy read does, with the column selects switching its mux slices. In the controller's testbench a
dummy read decides on the code held before its opening edge, so a controller that judges a fresh code fails
there (the previous RTL fails 14 code checks).

The sa_offset runs below are ``signoff sim`` at each corner on the schematic, 10 mismatch samples for the offsets
and the nominal run for the codes and the trim step. The CI run of commit be6bad3, with the ideal SAE, had
1.625 mV at ss_cold and 3.375 mV at ff_hot after trim.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst offset before trim
     - Worst offset after trim
     - cal_cycles
     - Codes for +10 and -10 mV
     - Mean trim step
   * - ss_cold
     - 11.625 mV
     - 1.625 mV
     - 11
     - 7, -7
     - 1.25 mV
   * - ff_hot
     - 10.875 mV
     - 2.625 mV
     - 11
     - 3, -3
     - 2.83 mV

In about half of the runs the operating point needs ngspice's gmin stepping, and ngspice then reports "Too many
iterations without convergence" at the first stop of the run. The run goes on from the converged point, and the
two reset cycles that follow settle the latches before anything is judged.

Controller outputs behind delay cells
-------------------------------------
The stock flow buffered every port of the controller with clkdlybuf4s50_1, a delay cell, and the outputs left
the block 3.3 to 5.2 ns after CLK at the slow library (ctrl_flow). The control block uses CAL, RESTORE and ROW
within the cycle, so the flow now asks for buf_2 port buffers (``BUFFER_PORTS_ARGS``), and CAL comes from a
flop like the other outputs. Every output now leaves 2.05 to 2.70 ns after CLK at the slow library and 0.46 to
0.60 ns at the fast one.

Restore row arriving with the strobe window
-------------------------------------------
RESTORE and ROW reach the control block a clock-to-output time after CLK, and the control block opens WL_EN for
a restore once RESTORE arrives, taking the row address from ROW at the same moment. At the fast library ROW
leaves the controller 0.48 to 0.56 ns after CLK and RESTORE 0.46 to 0.53 ns after it, so the two race through
the address and strobe gates, and a restore could briefly select the previous restore row. At the slow library
both leave about 2.5 ns after CLK, which delays the restore's word-line pulse and shortens it. The benches
drive ROW and RESTORE from one d_cosim delay, so they show neither the skew nor its effect. This is not fixed
here. Setting ROW one cycle ahead of RESTORE would take it out of the race.

Offset deck of the model with buffered stimulus
-----------------------------------------------
The model bench's offset deck drives SAE and the trim lines of its amplifiers straight from sources and leaves
their outputs unloaded. With kit buffers on SAE and the trim lines and an output latch on each amplifier
(``signoff sim`` of the model bench), ff_hot kept its pre-trim sigma (4.46 against 4.30 mV), but most ss_cold
samples came out at 15.53 mV, a decision stuck to one side, and the sigma rose to 23.2 mV. The cause is not
traced, so the change was reverted and the deck stays as CI ran it (pending).

Neighbour cells at ideal rails in the column bench
--------------------------------------------------
The first cut of the column bench with neighbours started the neighbour cells with their secondaries at the rails
of the value they hold. A secondary at the full supply gives the read pull-down its whole gate drive, so BLB0
fell by 1 V within 0.4 ns of WL, several times as fast as a written cell discharges it, and its 9.73 fF of
coupling pulled BL1 below BLB1: the first read of 1 at ss_cold came out 0. The neighbour cells now take WLC and
WLB from the held rows, so the restore at the start of the run leaves their secondaries where a write leaves
them at that corner.

Front-end loads from the kit's Liberty
--------------------------------------
The column bench first loaded CLK_B with 34 fF and WL_EN with 48 fF, from the pin capacitances in the kit's
Liberty (1.79 fF a flop clock, 1.56 fF a final decoder gate). clk_b then rose 64 ps and WL_EN 42 ps later than in
the full bench at ss_cold, WL to SAE came out 10 % short, and the differential with it. The charge those pins
draw over a full swing in ngspice (1.33 and 0.96 fF) still left SAE 50 ps late. The two loads are now set so that
WL and SAE rise within 10 ps of the full bench at ss_cold (17 and 27 fF). At ff_hot they then rise 14 to 20 ps
early and the differential comes out 4.3 % short of the full bench's, which stays open.

Strings from a conditional in the stimulus writer
-------------------------------------------------
In tb/stimulus.sv a conditional between two string literals of different lengths, or between two calls of
$sformatf, gave padded or empty node names in Icarus (``v(  CAL)`` and ``v()``), and every measure on them
failed. Those names are now chosen with if and else.

Read margin beside a discharging neighbour
------------------------------------------
With the bitline coupling kept (9.73 fF from BLB0 to BL1 and from BLB1 to BL2, about 30 % of a bitline's
load), the nominal column at ss_cold and 1.5 V keeps 144.4 mV at SAE, against 207.0 mV with the coupling moved to
ground. Over the 40 mismatch samples of ``signoff sim`` the least was 10.4 mV (sample 31), then 25.8 and 38.0 mV
(samples 24 and 10, the read of 0 in row 0 with BL2 discharging beside BLB1), far under the 105 mV that the issue
sets, though no read failed then. Once calibration judged each code a cycle after setting it, sample 31 read a 1
with 10.3 mV at SAE and decided 0 (clean-clone CI run of commit 9205c78). With the second delay cell an s50 in place of the s25, WL to SAE grows by about 0.5 ns. Sample 7 then
gives 103.7 mV (from 74.9 mV) and sample 5 141.2 mV (from 95.1 mV), but sample 10 drops from 38.0 to 16.7 mV. In
that read the weak cell takes BLB1 down more slowly than the neighbour's line, 30 % of whose swing reaches the
read pair, takes BL1 down, so the differential shrinks the longer WL stays open. The lasting fix is less coupling between neighbouring bitlines in
the layout (a supply line between columns, or twisted pairs), or a smaller spread of the written cell's read
current (the write assist of the level budget). The delay line is left as it was in this change.

The fix taken is in the periphery. The precharge now comes on four lines, one per column select, and in a read
only the addressed column of each bit releases its bitlines, so both neighbours of a read pair stay precharged
while their cells pull on them. The word line of a read closes as SAE rises, so the held columns draw their cells'
current for about a nanosecond rather than half a cycle. With the same delay line the 40 samples at ss_cold and
1.5 V gave no failure and a least differential of 97.8 mV, then 116.0 and 118.1 mV, and the nominal run 190.2 mV
(``signoff sim`` of column_mc, schematic periphery, extracted column). One clkdlybuf4s15 more in the delay line
takes the nominal run to 243.3 mV with WL to SAE at 0.94 ns, from 0.71 ns.

Hand runs without signoff's start-up file
-----------------------------------------
A deck that ``signoff sim`` writes, run by hand with ngspice in its folder, misses the start-up file that signoff
puts in the run's ``spice`` folder (``set ngbehavior=hsa`` among others). Without it the mismatch draws of a
sample came out different: sample 2 of column_mc at ss_cold gave 10.6 mV at SAE by hand and 163.8 mV in signoff.
Hand runs now set HOME to that folder, and then give signoff's figures to the last digit. The nominal figures
moved by under 1 % between the two.

A missed stop in the offset deck
--------------------------------
The sa_offset deck steps through calibration a cycle at a time from its control section, and reads READY and
the trim lines after each stop. It used ``stop when time = X`` and ``resume``. In the clean-clone CI run of
commit 9205c78, sample 8 at ss_cold stopped at 29 ns but ran through the stop at 54 ns to the end of the
transient at 4.5 us. Every later step then found scalars in place of vectors (``indexing a scalar
(ready_level)``), and the sample gave no figure, so the trimmed-offset row failed as not measured.

ngspice meets an equality stop only on a time point within three units in the last place of the stop time. We
reran that sample's deck with a ``>`` stop at 54 ns and listed its time points. The step was growing through
the quiet precharge phase (47.1, 48.1, 50.1 ns), and the points around the stop were 53.9993 ns and then
55.0 ns, the clock edge. No point came close enough to 54 ns, so the stop was passed. The same deck with a 100 ns
transient, whose shorter maximum step puts a point at 54.0 ns, met it. Which stop a run misses therefore
depends on the step sequence of the sample, the corner and the transient length, and on main (commit 8d19a60)
the same sample meets every stop and gives 6.625 mV before and 0.875 mV after trim with 11 calibration cycles.

The hand copy with ``stop when time >`` that kept READY low had no second fault in the design. It set a new
stop at each step but never deleted the old ones, so the first, ``time > 29 ns``, held from then on, and every
``resume`` stopped again one time point later. Its log shows that stop, and no other, met 57 times. The 40
calibration steps and the bisections after them each advanced the run by one time point rather than a cycle,
so READY could not rise and no decision was made.

The deck now deletes the last stop and sets ``stop when time >`` the next stop point at each step, and a pulse
source puts a breakpoint on every stop point, 1 ns before the rising edge of CLK. After each stop it checks that
the run stopped within 0.5 ns after that point. A step that misses prints an error and quits with exit code 1,
so the run gives no figure and the row fails as not measured. The deck also kept its calibration flag in a
control vector named ``ready``, which replaced the node vector of READY in the transient's plot (it held 2,462
points against 6,266 time points in one run here), so the flag is now called ``calibrated``.

Output latches put back to their initial condition at a resume
--------------------------------------------------------------
The first cut of the offset deck with ``stop when time >`` calibrated every ff_hot sample wrongly: codes of -15
or -7 on all four amplifiers, and trimmed offsets at the end of the search (15.875 mV), while ss_cold came out
as before. Its waveforms (sample 1 at ff_hot, first 330 ns) showed every output latch falling from 1 to 0 in
the first step after some resumes (79.1, 104.1, 154.1 and 204.1 ns), with both of its set and reset inputs low
and the amplifier outputs precharged. The latches fell to exactly the state of their ``.ic`` lines, so the
controller read 0 at every second edge of its calibration. Without the ``.ic`` lines the same run had no such
fall and gave code 0 for amplifier 0 in place of -15. Bypass off did not help, and nor did stopping 2 ps
before the stop point. The latches now start from the operating point, and the warm-up read of calibration sets
them before any decision is judged.

Hand runs without the controller
--------------------------------
A deck that ``signoff sim`` writes finds the controller through a link in its own folder (``cosim`` and a number,
pointing into build/cosim). A hand copy of run.sp and cells.spice alone loses that link. ngspice then only warns
of mismatched co-simulator counts (7/0), runs the whole transient with the controller silent, and prints its
figures as usual. Our first hand runs of column_mc for the solver settings were of that kind and were thrown away.
Copy the link with the deck, and look for that warning in the log.

Neighbour cells that settle the other way at the start
------------------------------------------------------
The column bench starts its neighbour cells with their secondaries at the opposite rails, and the restore of
the first 15 ns brings them to a written cell's levels. With mismatch at ss_cold and 1.5 V, some neighbour cells
settle to the secondaries' value instead. In a hand rerun of sample 1, xleft0 (set to hold 0) read 1.28 V on Q1
at 15 ns and 1.5 V from then on, and in sample 2 xright15 (set to hold 1) read 0 V. In such a sample the
flipped cell pulls the line beside the read pair's low bitline, the harmless polarity, so that row's reads do
not test the neighbour beside the high bitline. neighbour_sag_mv shows it: in 8 of the 40 samples (1, 2, 4, 5,
27, 31, 39 and 40) the line beside the low bitline sagged 124 to 275 mV at SAE, against 29 to 106 mV beside the
high one. In sample 1 BL0 still sagged 88 mV at SAE of the row 0 read, as in sample 6 whose cells held, so the
flipped cell pulls on both lines and is not in a written state. The column's own held rows start the same way
and were not checked.

We tried starting the neighbours' secondaries on the side their Q1 holds, in hand reruns of samples 1, 5 and 6.
No neighbour turned over then, but every neighbour line sagged 309 to 351 mV at SAE, sample 6 (whose cells had
held) dropped from 280.8 to 245.6 mV and sample 5 from 126.0 to 59.9 mV. A cell with its secondaries at the
rails draws several times a written cell's read current, so that start is as wrong as the flip, and it was not
kept. The neighbour cells need a start at the levels a write leaves (the judged cell's secondary_low and
secondary_high after its write), or a write of their own in the pattern, and a check of each neighbour's Q1 at
the first access. This is open.

The neighbour cells and the column's rows 1 to 14 now start with their secondaries at half the supply, and the
restore of the first 15 ns takes each to the level the cut-off network passes, as a write leaves them. No
neighbour turned over in the 40 samples at ss_cold and 1.5 V (the row 15 neighbours held at least 1.4999 V and the
row 0 ones at most 26 uV before the first access). The restored neighbours pull harder than the flipped ones did,
and with 1 um precharge devices their lines sagged 218 to 340 mV at SAE, which left sample 5 at 69.7 mV. The
precharge devices are now 2 um wide, which holds the sag to 162 mV at most, and the delay line ends in a
clkdlybuf4s25 in place of the s15 (WL to SAE 1.16 ns at ss_cold). With both, the 40 samples gave no failure and a
least differential of 87.2 mV, then 153.1 mV. That least read is the freshly written 0 of row 0 in sample 5,
whose secondaries end the write at 0.676 and 0.728 V. Its read current is small because of that written level,
and the longer delay line moved it by only 5 mV, so the 105 mV of the read budget waits for the write assist.
A neighbour that is not at least three quarters of the supply (row 15) or at most a quarter of it (row 0) just
before the first access now counts as a column failure. A hand copy of the nominal ss_cold deck with the left
neighbour of row 15 started at 0 gave one failure, and the deck as committed none.

A freshly written cell upset by 100 fC under mismatch
------------------------------------------------------

The write closed WLC and WLB about 0.6 ns after WL, so the cut-off network copied the main nodes while the written
1 still stood near the access device's level (0.92 to 1.07 V at ss_cold and 1.5 V in the seu bench). The
secondaries ended 0.24 V apart in the nominal cell and much closer under mismatch, and with both near 0.7 V the
inner devices of both gated inverters were partly on. The column strike bench (critical column, 10 samples at
ss_cold and 1.5 V, 100 fC 5 ns into the idle cycle after each write) showed it: samples 3, 5 and 7 each upset
once, every time row 0's freshly written cell with charge injected into its main node at 0, and sample 5's
cell ended its write with its secondaries 54.6 mV apart (signoff sim of column_strike before the fix). The seu
bench with 8 mismatch samples at ss_cold (a row of a scratch configuration) upset once in samples 2 and 5.

We looked at three changes, each in the seu bench with its 8 mismatch samples at ss_cold:

- WLC at VDD + 0.2 V and WLB at -0.2 V during the write and restore, from ideal rails in a scratch copy of the
  row driver: no upset, secondaries 0.67 to 0.74 V apart. At 0.45 V no upset at 1 pC either, 1.27 to 1.31 V
  apart. It needs a boosted and a negative rail whose size falls to nothing at 1.95 V, and that generator is
  not built.
- WLC and WLB closing 4 ns after WL: one upset remained (sample 5).
- WLC and WLB closing 7.6 ns after WL: no upset (secondaries 0.19 to 0.26 V apart 7 ns after WL fell, with the
  network still open).

The control now keeps WL_EN and CUT up after the strobe window in a write or restore, until a hold node has
drained through a long NMOS (8.1 ns at ss_cold, 3.9 ns at tt, 3.0 ns at ff_hot, from a deck of the hold stage
alone). WL still closes at the falling edge, so the written main node reaches its rail through its own gated
inverter before the secondaries are cut off, as in a restore. In the clean-clone CI run of commit 855e074 the 10
samples of column_strike gave no upset, the 40 samples of column_mc at 1.5 V no failure with a least differential
at SAE of 150.2 mV at ss_cold (87.5 mV before), and the 1.35 V row failed in 7 samples at ss_cold instead of 34.
Note that these are not the same cells as before: the fixed-seed draws moved with the devices added to the
control, as the pre-trim offsets of sa_offset show (worst 11.6 mV at ss_cold against 8.6 mV before, with no
change to the amplifiers). The comparison holds over the samples as a whole, not cell by cell.

A chain of ten clkdlybuf4s50 cells was tried first
for the hold, but a hand run of one column_mc sample at ss_cold took 261 s with the chain in place (its output
unused) against 122 s without it, so the hold is one slow node.

CI stopped at its time limit
----------------------------

The CI run after commit 759bcb9 was stopped at 7,200 s, and the clean-clone CI run of commit 855e074 on this
machine had taken 7,974 s and 1,006 CPU minutes. Every kind of ngspice run took about twice the time that the
benches were budgeted for: one column_mc deck run alone on the idle machine took 5.4 ms an iteration, against about
2.9 ms in the records of earlier runs of the same deck. No single run had grown; the budgets were set on a faster
machine. The three macro_function runs took 6,072 to 6,567 s each, so the wall time could not fall far below 6,600
s whatever the other benches did.

Calibration was 58 % of a column run (a copy of the deck stopped at the end of calibration), because the controller
held each new code for two dummy reads and judged only the second. It now takes each decision at the falling edge
and sets the next code there, half a cycle before the next read, so calibration takes 7 cycles instead of 11. The
routed controller meets the q inputs arriving 8 ns after the rising edge, the read access limit, with 0.207 ns of
setup slack at the slow library. The column benches moved from xtrtol 4 to 6 (18 % fewer iterations, every read's
differential and WL to SAE within 2.2 % of a 9.7 ps reference) and macro_function from trtol 1 to xtrtol 4 (39 %
fewer iterations, access 3.8 % longer and current 1.0 % higher than with trtol 1). We did not keep xtrtol 7 for the
column benches (WL to SAE up to 3.3 % and one read's kickback 82 % off the reference), the default chgtol (WL to
SAE up to 14 % and one read's differential 37 % off), or a higher xtrtol for sa_offset, whose trim codes moved by a
step at ss_cold with xtrtol 4 and 7. The bench timing note has the runs.

With the trim lines moving at the falling edge, the controller testbench's check for unknown outputs, which ran at
the falling edge, first counted one: it sampled trim in the same time step as the reset that clears it. The check
now runs 1 ns after each edge.

The clean-clone CI run of commit 37ee9b0 with these changes took 6,272 s and 778 CPU minutes, with every row
where it held before. That is still over the 80 minutes and 400 CPU minutes of the plan, which stay in the
pending list.

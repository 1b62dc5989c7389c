# limpet-ram

limpet-ram is a 256-bit single-port SRAM macro on SKY130 for a microcontroller in low Earth orbit. Every bit is a
14-transistor SHIELD cell: two gated inverters hold the data on Q1 and QB1, and a series NMOS-PMOS cut-off network on
each side keeps redundant copies on Q2 and QB2. A strike on any storage node then meets a feedback loop that is
broken, so the other copy restores it. The macro runs from one supply of 1.5 to 1.95 V, from -20 to 85 C, with a
40 MHz clock, and trims the offsets of its four sense amplifiers after reset.

The circuits are hand-written SPICE subcircuits in `cells/`, the calibration and restore controller is
SystemVerilog in `rtl/`, and the benches are plain ngspice decks in `benches/`, where the controller runs inside
ngspice through d_cosim with Icarus.

## Block diagram

```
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
   RST_N --> sa_cal controller (SystemVerilog) --> TRIM, CAL, RESTORE, ROW, READY
```

A word is 4 bits and bit i of a word sits in column 4i + A[1:0], so a strike that spreads over neighbouring cells
hits at most one bit of a word.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | in | 1 | 40 MHz clock. The rising edge registers the inputs and starts an access |
| RST_N | in | 1 | Reset, active low. Its release starts calibration |
| CS | in | 1 | Chip select, active high |
| WE | in | 1 | 1 writes, 0 reads |
| A | in | 6 | Word address: A[5:2] row, A[1:0] column in group |
| D | in | 4 | Write data |
| M | in | 4 | Write mask. A bit with M = 0 is not written and its bitlines float |
| Q | out | 4 | Read data, held until the next read |
| READY | out | 1 | Low during calibration and for the edge of a forced restore |
| VDD, VSS | supply | | 1.5 to 1.95 V |

An access is accepted only when CS and READY are both high at the rising edge of CLK.

## Results

The datasheet (`doc/datasheet.rst`) is the integrator's reference: pins and timing diagrams, a read at tt, every
row of the specification at each corner, the read-failure model's P_fail against supply, area, supply current,
radiation, trim and the crossings. The figures below come from the clean-clone CI run of commit 37ee9b0
(`signoff run`), with the cell, column and array simulated from their extracted layouts. Both configurations
ended in SIGNOFF PASS, with the stretch rows and the project's own open items listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, function | 0 bit errors | 0 | 0 | 0 |
| read_access | 8 ns | 2.37 ns | 5.17 ns | 1.86 ns |
| seu_100fc | 0 upsets | 0 | 0 | 0 |
| seu_1pc (stretch) | 0 upsets | 0 | 4 | 0 |
| sa_offset_trimmed, 10 samples | 5 mV | | 1.375 mV | 3.375 mV |
| cal_cycles | 40 cycles | 7 | 7 | 7 |
| supply_current | 200 uA | 160.8 uA | | |
| model_agreement | 15 % | 0.40 % | 3.97 % | 0.58 % |
| column_mismatch, 40 samples at 1.5 V | 0 failures | | 0 | 0 |
| column_mismatch_1v35 (stretch), 40 samples | 0 failures | | up to 2, in 7 samples | 0 |
| column_strike_100fc, 10 samples at 1.5 V | 0 upsets | | 0 | |

The column strike row strikes freshly written cells of the critical column with 100 fC on every storage node,
with both stored values. A write keeps WLC and WLB open after WL until a hold in the control runs out (8.1 ns
after the strobe window closes at ss_cold, from a schematic deck of the hold stage alone), so the written main
nodes reach the rails before the secondaries are cut off.

Read access is the worst clock-to-Q over the 33 timed reads of macro_function, and supply current its average
over the 32 alternating writes and reads of the inverse pass, at ngspice's xtrtol 4, which gave an access 3.8 %
longer than trtol 1 on the same tt deck. Both come from a macro whose kit standard cells are
simulated from their schematic netlists, with no junction or wiring capacitance, and each Q driving one kit
inv_1, so the cells as laid out are slower. The supply current is that of the transistor netlist (sram256) and
leaves out the sa_cal controller, which runs as logic. Inputs must stay stable for 2 ns after the rising edge of
CLK, as in every testbench (datasheet, Operation). In a read only the addressed column of each bit
releases its precharge, so both neighbours of a read pair hold their bitlines, and the word line closes at SAE.
The least bitline differential at SAE of the critical column was 144.0 mV at ss_cold and 642.2 mV at ff_hot,
with the neighbour lines sagging at most 153 and 161 mV. The controller's testbench has 0 failures and 0 unknown outputs after reset, and the routed
controller has 0.207 ns of setup slack, 0.259 ns of hold slack and no violations, with the q inputs arriving up to
8 ns after the rising edge and taken at the falling edge.
`signoff run signoff/core.toml` ends in SIGNOFF PASS: the cell (55.2 um2), the column (984.96 um2) and the array
(14,233 um2) are DRC clean and LVS matched, with 0 upsets at 100 fC and 0 column read errors at every corner on
the extracted blocks. The model predicts about 1e-3 failures per read at ss_cold and 1.5 V, set by the spread of
a freshly written cell's read current. What is not met is in `signoff/pending`.

Design notes are in `doc/`: the review table (`design_review.rst`), the design failures met so far
(`failures.rst`), the read model (`model.rst`), the core layout (`layout.rst`), the crossings
(`crossings.rst`) and the bench timing and solver settings (`bench_timing.rst`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs the
benches at the corners of the locked limits in `signoff/sram.limits.toml` and judges every figure. Only a run that
ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, with
its reason.

## Set-up

```
make sim     # the whole macro at typical, with the controller, through signoff sim
make test    # what CI runs: pytest, signoff run on each configuration, then the pending list
make crossings   # each block's shortest bench at the crossings, outside CI, into doc/crossings.rst
make read_plot   # the datasheet's read at tt, outside CI
make sa_trim     # the datasheet's trim steps and the codes for +10 and -10 mV, outside CI
```

`make` builds the controller and the bench processor for d_cosim (`build/cosim/`), the initial state of the
array, and the core layout (`make layout`: Magic runs the scripts in `layout/` and writes the GDS of the cell,
column and array to `build/layout/`). `make ctrl_bench` runs the controller's testbench in Icarus. CI is `.ci/run`, which installs numpy, scipy,
pytest and matplotlib from PyPI and expects ngspice, Icarus Verilog, Magic, OpenROAD-flow-scripts and the SKY130 kit under
`$PDK_ROOT`.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, the periphery and the macro |
| benches/ | ngspice decks, one per bench, and the shared harness |
| rtl/, tb/ | the controller, its d_cosim wrapper, the bench processor and the controller's testbench |
| flow/ | the controller through the stock OpenROAD flow |
| layout/ | Magic scripts of the cell, column and array, and the plot script |
| model/ | Python model code |
| tests/ | pytest, with cases/, fixtures/ and faults/ (deliberate bug patches) |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | design review table, design notes and bench timing |

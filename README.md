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

Every figure in the first table comes from the schematic, from `signoff sim signoff/sram.toml BENCH --corner C`
runs made while designing. The cell, column and array are drawn, and their own rows in `signoff/core.toml` run on
the extracted netlists (see the core layout below), but `signoff/sram.toml` still simulates the schematics. The
full `signoff run` of CI decides the verdict, and `signoff/pending` lists what is not met.

| Row | Limit | Result | Run |
|---|---|---|---|
| function_typical, function | 0 bit errors | 0 at tt, ss_cold and ff_hot, with calibration, forced and idle restores and two masked writes | macro_function, signoff sim |
| read_access | 8 ns | 4.36 ns (ss_cold), with WL 2.36 ns and SAE 3.15 ns after CLK | macro_read, signoff sim |
| seu_100fc | 0 upsets | 0 at tt, ss_cold and ff_hot | seu, each corner |
| seu_1pc (stretch) | 0 upsets | 0 at tt, ss_cold and ff_hot | seu, each corner |
| sa_offset_trimmed | 5 mV | 2.125 mV (ss_cold), 3.625 mV (ff_hot), worst of 40 | sa_offset, 10 samples |
| sa_offset_pretrim (stretch) | printed | worst 11.875 mV (ss_cold), 11.625 mV (ff_hot) | same runs |
| cal_cycles | 40 cycles | 7 | sa_offset, every corner |
| column_mismatch | 0 failures | not judged in CI: runs take 2.4 to 3.8 CPU minutes against their 1-minute limit; 0 failures over 8 samples each at ss_cold and ff_hot, 1.5 V | column_mc |
| supply_current | 200 uA | 114.9 uA | supply, tt |
| model_agreement | 15 % | 0.04 % (tt), 0.25 % (ss_cold), 0.69 % (ff_hot) | model, each corner |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | ctrl_bench (Icarus) |
| flow_setup_slack, flow_hold_slack | 0 ns | 13.9 ns and 0.074 ns, worst of ss_n40C_1v44 and ff_n40C_1v95 | ctrl_flow |
| flow_violations | 0 | 0 | ctrl_flow |

The trim steps between adjacent codes stay within 1.49 LSB at ss_cold and 1.25 LSB at ff_hot (sa_offset, 10
samples each). `make crossings` runs each block's shortest bench at twelve crossings of process, supply,
temperature and passives outside CI, and writes `doc/crossings.rst`.

### Core layout

One `signoff run signoff/core.toml` ends in SIGNOFF PASS: the cell (55.2 um2), the column (984.96 um2) and the
array (14,233 um2) are clean in the PDK's KLayout deck and in Magic's full rules, and match their schematics.

| Row | Limit | Result (extracted) |
|---|---|---|
| cell_seu_100fc | 0 upsets | 0 at tt, ss_cold and ff_hot |
| cell_seu_1pc (stretch) | 0 upsets | 0 at tt and ff_hot, 4 at ss_cold |
| column_read | 0 errors | 0 at tt, ss_cold and ff_hot |
| array_area | 14,950 um2 | 14,233 um2 |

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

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

Read-failure model
==================

The model predicts how likely a read of the column is to fail, against the supply. A read fails when the
bitline differential at SAE does not beat the sense amplifier's offset and noise. We take the differential from the
cell's read current and the bitline capacitance, and the offset and noise from the trim and a noise analysis of the
amplifier. Every parameter comes from a block simulation that the ``model`` bench runs at the same corner, and the
bench checks the model's differential against a transistor read of the column.

The code is in ``model/``: ``readfail.py`` holds the equations, ``measure.py`` and ``waveform.py`` the measurements
on the block runs, and ``bench.py`` the bench. The decks are ``benches/model_*.sp``.

Bitline differential
--------------------

From WL 50 % the cell draws its read current from the precharged bitline, and the bitline capacitance turns the
charge into a voltage:

.. math::

   C_{bl}(V_{BL}) \frac{dV_{BL}}{dt} = -I_{read}(V_{BL}), \qquad V_{BL} = V_{pre} \text{ at } t = t_{on}

For a small swing this is the familiar

.. math::

   \Delta V = \frac{I_{read} \, (t - t_{on})}{C_{bl}}

The cell is so strong against the bitline that we cannot stop at the small-swing form. At tt a freshly written
cell draws 114 uA into about 23 fF, so the bitline would fall 4.6 V in the 1 ns to SAE. In fact it bottoms out
near ground about 1 ns after WL. The model therefore follows the whole discharge. The bench measures the charge
Q drawn from the bitline against its voltage, and the model integrates time over charge:

.. math::

   t(V_{BL}) = t_{on} + \int_0^{Q(V_{BL})} \frac{dq}{I_{read}(V_{BL}(q))}

The differential at sense time is then v(BLB) - v(BL) at t = t_sense, where v(BLB) also comes from the charge
run, so that the coupling from BL to BLB is included. The small-swing value is printed beside it as
``bl_diff_linear_mv``.

Failure probability
-------------------

The trim leaves each amplifier's offset uniform within one LSB either side of zero, which we take as a normal
spread with a sigma of LSB / sqrt(3). With the latch noise added in power:

.. math::

   P_{fail} = \Phi\left(-\frac{\Delta V - V_{os,after}}{\sigma_{total}}\right), \qquad
   \sigma_{total} = \sqrt{\frac{LSB^2}{3} + \sigma_n^2}

V_os,after is a trimmed offset held against the read, zero by default. The normal tail is pessimistic for a
uniform residual, which has none beyond one LSB. Without trim the spread is the pre-trim sigma and the noise
(``p_fail_pretrim_log10``). The bench evaluates the model at 1.5, 1.65, 1.8 and 1.95 V at the corner's process and
temperature. It prints log10 of P_fail, because the probability underflows a float long before the differential
runs out.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 12 12

   * - Parameter
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - I_read at the supply
     - ``model_read_current.sp``: one cell on a held bitline
     - 113.5 uA
     - 16.2 uA
     - 160.0 uA
   * - t_on, the current's onset after WL 50 %
     - the same run, while BL is held
     - 51 ps
     - -14 ps
     - 36 ps
   * - C_bl, over the first 100 mV
     - ``model_column.sp``: the shut column discharged by a known current
     - 23.2 fF
     - 31.8 fF
     - 22.3 fF
   * - V_pre
     - the same run, when the current starts
     - 1.838 V
     - 1.525 V
     - 1.997 V
   * - t_sense, WL 50 % to SAE 50 %
     - the periphery bench, typed into ``bench.py``
     - 1.0 ns
     - 2.37 ns
     - 0.80 ns
   * - Sampling window
     - ``model_integration.sp``: the amplifier deciding at zero input
     - 138 ps
     - 247 ps
     - 108 ps
   * - sigma_n, latch noise (an estimate)
     - ``model_noise.sp``: .noise of one input device at its sampling bias
     - 437 uV
     - 332 uV
     - 540 uV
   * - LSB
     - input, ``--lsb-mv``
     - 3.2 mV
     - 3.2 mV
     - 3.2 mV
   * - Pre-trim sigma
     - input, ``--pretrim-mv``
     - 7 mV
     - 7 mV
     - 7 mV

The LSB default is the largest of the architecture's range (2.0 mV at ss_cold to 3.2 mV at ff_hot), so the
trimmed spread is the widest the trim allows.

Block runs
----------

The read-current run writes Q1 = 0 into a cell that holds 1, through WL, WLC and WLB from the wl_driver with the
write sequence, on held bitlines. In the next cycle it reads the cell with BL held at the supply until the current
has settled, then ramps BL to ground over 4 ns. The ramp gives I_read(V_BL), and the held part gives the settled
current and its onset: t_on is where a step of the settled current would start to draw the same charge. The cell's
six storage levels just before the read start the column runs, so those read a freshly written cell too. The other
15 cells of the row hang on WL, WLC and WLB with the row-line wire of ``shield_array``.

The column runs use ``shield_column`` with the selected row driven by the wl_driver through a kit buffer, the
precharge, the selected mux slice and three unselected ones, 5 fF of data-line wire, the sense amplifier with SAE
low, and its output latch. The other 15 rows hold 1, so their access devices leak on BLB against the read. In the
discharge run the row stays shut and an ideal current source draws the settled read current from BL, which gives
Q(V_BL) and v(BLB) at the same slew as the read. A second discharge run at trim code 31 puts all 15 trim units on the
DL side, and ``bitline_trim15_ff`` must match ``bitline_ff``, because the trim units sit on the amplifier's
internal drains and not on DL (23.17 fF for both at tt).

The transistor read is the same deck with WL raised. The bench measures v(BLB) - v(BL) at WL 50 % plus t_sense, and
at half of that, because at tt the bitline has bottomed out by SAE and the half-time check is the sharper one.

Latch noise
-----------

ngspice has no periodic noise analysis, so the latch noise is an estimate. A transient of the sense amplifier at
zero input marks its sampling window, from the amplifier's internal clock at 50 % until the input pair's drains are
one latch NMOS threshold below the outputs. The threshold is saved at every step, because it falls with the drains
through body effect. In the middle of the window the bench reads the tail and drain voltages. The noise deck copies
the amplifier's own DL input device out of the netlist, biases it at those voltages, and runs .noise on its drain
current, which gives the gate-referred density. Twice that power stands for the pair, and integration over the
window T weights it with sinc^2(f T):

.. math::

   \sigma_n^2 = \int_{1\,kHz}^{100\,GHz} 2 \, S_{in}(f) \, \mathrm{sinc}^2(f T) \, df

which for white noise is S / (2 T). The tail and latch devices are left out, because the pair sets the
decision in this window. The noise deck runs without KLU, which breaks .noise.

Results
-------

``signoff sim signoff/sram.toml model`` at each corner, schematic cells:

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``bl_diff_transistor_mv``
     - 1748.8
     - 1021.1
     - 1887.9
   * - ``bl_diff_model_mv``
     - 1748.1
     - 1023.7
     - 1875.0
   * - ``bl_diff_error_pct`` (at most 15)
     - 0.04
     - 0.25
     - 0.69
   * - ``bl_diff_half_error_pct``
     - 1.39
     - 0.68
     - 0.78
   * - ``bl_diff_linear_mv``
     - 4649
     - 1213
     - 5473
   * - ``p_fail_log10_1v50``
     - -95015
     - -64582
     - -100858

Each corner makes 18 ngspice runs and takes 35 to 45 s of CPU.

The model is quasi-static, and it is good from about 0.2 ns after WL 50 %, where it stays within 2 % of the
transistors at every corner. While WL is still rising it is not. At tt the transistors reach 89 mV at 50 ps and the
model 0 mV, since its current has not yet started. At ss_cold, where the held current overshoots at first and t_on
is negative, the model gives 63 mV at 100 ps against 33 mV. These times are far shorter than the sense time at
every corner.

Limits
------

- t_sense is typed in from the periphery bench, not measured here, and the supply sweep holds it at the corner's
  value. A lower supply slows the delay chain too, so the sweep is pessimistic. The bench stops with an error at a
  corner it has no delay for, unless ``--t-sense-ns`` gives one.
- The write driver is not on DL in the column runs (it is not among the bench's cells), and the column is the
  schematic with its estimated wire load.
- The read current has no mismatch. The only spreads are the trimmed offset and the latch noise.
- The noise runs from 1 kHz, so slower flicker is left out.
- The bench reads nodes and devices inside the sense amplifier (``clock``, ``drain_dl``, ``drain_dlb``, ``tail``,
  ``xlatch_n_dl``) and the output latch (``state``, ``state_n``), so a rename there stops the bench with an error.

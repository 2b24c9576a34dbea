SIAQ datasheet
==============

SIAQ is a trimmed current-mode four-quadrant multiplier, a hard macro for the
SKY130 kit (sky130A). It delivers IOUT = ix iy / 10 uA for ix and iy from -10
to 10 uA, from one supply of 1.62 to 1.98 V over -40 to 125 C. In the
on-board charger it forms the current reference of the power-factor-correction
loop, with the rectified-line current on IX and the error-amplifier current on
IY.

Inside, a splitter forms ix + iy and ix - iy from the two pins, four squarers
square them, and an output mirror takes the difference of the two pairs of
squares. A gain servo sets the squarers' bias from a replica squarer, so the
gain is a ratio of bias currents rather than the square-law coefficient of the
devices. A 4-bit gain code and a 6-bit offset code trim the macro once, at
1.8 V and 27 C. The circuit is described in *SIAQ design notes*.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply and its ground
   * - IBIAS
     - input
     - about 0.65 V
     - 10 uA sunk, from a source of 10 Mohm in parallel with 200 fF to VDD
   * - IX, IY
     - input
     - V_IN, see the table below
     - -10 to 10 uA, positive into the pin, from a source of 1 Mohm in
       parallel with 200 fF returned to 0.65 V
   * - IOUT
     - output
     - 0.5 to 1.2 V
     - ix iy / 10 uA, positive out of the pin, into 200 fF and a low-voltage
       nfet cascode mirror, as in the testbench: nfet_01v8 4/1 units under
       4/0.5 cascodes carrying 20 uA plus IOUT, the cascode gate from a 1/8
       diode at 2 uA
   * - G[3:0]
     - input
     - CMOS static
     - gain code, offset binary, a higher code lowers the gain
   * - OS[5:0]
     - input
     - CMOS static
     - offset code, OS[4:0] the magnitude and OS[5] = 1 negative

Input sources
~~~~~~~~~~~~~

IX and IY are cascoded nfet diodes in the splitter, each carrying 20 uA plus
its input. They are about 3 kohm at low frequency, and they sit at a level
V_IN that moves with process, temperature and the input current. The source behind each pin must therefore be a current
source whose own output impedance is far above the pin's. Every testbench uses
1 Mohm in parallel with 200 fF and defines the source current at 0.65 V, the
level that the same resistor returns to.

The source current is only exact at the level where it is defined. Each 10 mV
between the pin and that level moves the input by 10 nA, which is 0.1 % of
full scale at IOUT when the other input is at full scale. For example, a
source whose current is defined at VSS loses about 0.65 uA on each input, and
no trim removes that.

.. input-levels:begin

Written by scripts/datasheet_figures.py from the dc sweeps of the model bench runs of ``make datasheet`` on commit 75d90e1 (extracted core).

.. list-table:: Input pin level V_IN
   :header-rows: 1

   * - Corner
     - IX at zero input (V)
     - IY at zero input (V)
     - Either pin, -10 to 10 uA on both inputs (V)
   * - tt, 1.8 V, 27 C
     - 0.656
     - 0.656
     - 0.618 to 0.682
   * - ss_cold, 1.62 V, -40 C
     - 0.708
     - 0.708
     - 0.673 to 0.731
   * - ss_hot, 1.62 V, 125 C
     - 0.624
     - 0.624
     - 0.576 to 0.655
   * - ff_cold, 1.98 V, -40 C
     - 0.679
     - 0.679
     - 0.646 to 0.701
   * - ff_hot, 1.98 V, 125 C
     - 0.594
     - 0.594
     - 0.548 to 0.624

.. input-levels:end

Results
-------

The table below is copied by scripts/results_table.py from the last whole
sign-off run, whose commit its first line names. In that run every transistor
row simulates siaq_core extracted from its layout, inside the schematics of
the bias array, the splitter and the two trim DACs. The Source column says
whether a figure comes from the transistors or from the Verilog-A model, and
By corner gives each corner's figure where a row has no single one. Rows that
are missed stand in signoff/pending with their reasons, and the attempts made
at them are kept in *SIAQ design failures and recorded attempts*. A second
table says what each row holds, with the conditions that a row's figure
covers.

.. results:begin

Copied by scripts/results_table.py from ``signoff run signoff/siaq.toml`` on commit 75d90e1, with siaq_core extracted from its layout inside the schematics of the other blocks.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
     - By corner
     - Source
   * - error_typical
     - at most 1.5
     - 0.5921
     - %FS
     - tt
     - met on the schematic
     - tt 0.5921
     - transistors, extracted core
   * - error_corners
     - at most 5
     - 5.9527
     - %FS
     - ff_cold
     - missed on the schematic
     - tt 0.5921, ss_cold 4.876, ss_hot 4.925, ff_cold 5.953, ff_hot 5.779
     - transistors, extracted core
   * - mismatch_yield
     - at least 0.95
     - 0
     -
     - ss_cold, mean of 40 samples
     - missed on the schematic
     - ss_cold 0 (mean of 40 samples)
     - transistors, extracted core
   * - squarer_zin
     - at most 250
     - 203.91
     - ohm
     - ss_hot
     - met on the schematic
     - tt 128.8, ss_cold 168.8, ss_hot 203.9, ff_cold 97.51, ff_hot 155.3
     - transistors, extracted core
   * - output_zout
     - at least 20
     - 30.671
     - Mohm
     - ss_cold
     - met on the schematic
     - tt 245.6, ss_cold 30.67, ss_hot 144.2, ff_cold 162.4, ff_hot 200.1
     - transistors, extracted core
   * - bandwidth
     - at least 10
     - 10.431
     - MHz
     - ss_hot
     - met on the schematic
     - tt 14.6, ss_cold 15.9, ss_hot 10.43, ff_cold 19.5, ff_hot 12.83
     - transistors, extracted core
   * - supply_current
     - at most 0.9
     - 0.97618
     - mA
     - tt
     - missed on the schematic
     - tt 0.9762
     - transistors, extracted core
   * - squarer_phase_margin
     - at least 55
     - 61.95
     - deg
     - ff_cold
     - met on the schematic
     - tt 63.71, ss_cold 62.56, ss_hot 66.02, ff_cold 61.95, ff_hot 64.88
     - transistors, extracted core
   * - startup
     - at most 10
     -
     - us
     -
     - not measured
     - tt 6.77 (log), ss_cold no value, ss_hot 7.201 (log), ff_cold 6.761 (log), ff_hot no value
     - transistors, extracted core
   * - model_agreement
     - at most 0.5
     - 0.0608
     - %FS
     - ff_cold
     - met on the schematic
     - tt 0.0264, ss_cold 0.0203, ss_hot 0.0574, ff_cold 0.0608, ff_hot 0.0591
     - model against the transistors
   * - error_corners_stretch
     - at most 3
     - 5.9527
     - %FS
     - ff_cold
     - missed on the schematic (stretch)
     - tt 0.5921, ss_cold 4.876, ss_hot 4.925, ff_cold 5.953, ff_hot 5.779
     - transistors, extracted core
   * - ix_feedthrough
     - at most -40
     - -41.051
     - dB
     - ff_hot
     - met on the schematic (stretch)
     - tt -68.67, ss_cold -42.28, ss_hot -50.45, ff_cold -53.56, ff_hot -41.05
     - transistors, extracted core
   * - record_thd
     - no limit
     - 0.2612
     - %
     - tt
     - measured on the schematic (stretch)
     - tt 0.2612
     - model
   * - supply_current_corners
     - at most 0.9
     - 1.0079
     - mA
     - ff_cold
     - missed on the schematic (stretch)
     - tt 0.9762, ss_cold 0.9727, ss_hot 0.9478, ff_cold 1.008, ff_hot 0.9743
     - transistors, extracted core
   * - translinear_phase_margin
     - at least 55
     - 58.16
     - deg
     - ff_hot
     - met on the schematic
     - tt 59.51, ss_cold 61.79, ss_hot 61.26, ff_cold 58.7, ff_hot 58.16
     - transistors, extracted core
   * - boost_phase_margin
     - at least 55
     - 87.2
     - deg
     - ff_cold
     - met on the schematic
     - tt 87.5, ss_cold 87.96, ss_hot 88.03, ff_cold 87.2, ff_hot 87.35
     - transistors, extracted core
   * - servo_phase_margin
     - at least 55
     - 64.25
     - deg
     - ss_hot
     - met on the schematic
     - tt 72.43, ss_cold 82.36, ss_hot 64.25, ff_cold 77.98, ff_hot 65.48
     - transistors, extracted core
   * - replica_phase_margin
     - at least 55
     - 58.84
     - deg
     - ff_hot
     - met on the schematic
     - tt 61.08, ss_cold 64.78, ss_hot 63.22, ff_cold 60, ff_hot 58.84
     - transistors, extracted core
   * - offset_step
     - at least 45, at most 55
     - 54.047
     - nA
     - ff_hot temp=27 vdd=1.8
     - met on the schematic
     - tt 53.32, ss_cold 52.27, ff_hot 54.05
     - transistors, extracted core
   * - offset_range
     - at least 1.55
     - 1.6172
     - uA
     - ss_cold temp=27 vdd=1.8
     - met on the schematic
     - tt 1.649, ss_cold 1.617, ff_hot 1.67
     - transistors, extracted core
   * - gain_step_low
     - at least 0.8
     - 0.97969
     - %
     - ss_cold temp=27 vdd=1.8
     - met on the schematic
     - tt 0.984, ss_cold 0.9797, ff_hot 0.9942
     - transistors, extracted core
   * - gain_step_high
     - at most 1.2
     - 1.1917
     - %
     - ff_hot temp=27 vdd=1.8
     - met on the schematic
     - tt 1.127, ss_cold 1.11, ff_hot 1.192
     - transistors, extracted core
   * - iout_pin_low
     - at least 0.5
     - 0.667
     - V
     - ff_hot
     - met on the schematic
     - tt 0.726, ss_cold 0.775, ss_hot 0.702, ff_cold 0.743, ff_hot 0.667
     - transistors, extracted core
   * - iout_pin_high
     - at most 1.2
     - 0.923
     - V
     - ss_cold
     - met on the schematic
     - tt 0.901, ss_cold 0.923, ss_hot 0.912, ff_cold 0.898, ff_hot 0.888
     - transistors, extracted core
   * - trim_code_drift
     - at most 0
     - 0
     -
     - tt
     - met on the schematic
     - tt 0
     - transistors, extracted core
   * - squarer_gain_held
     - at most 2.15
     - 4.5732
     - %
     - ff_cold
     - missed on the schematic
     - tt 0.1974, ss_cold 3.197, ss_hot 4.351, ff_cold 4.573, ff_hot 3.681
     - transistors, extracted core
   * - squarer_shape
     - at most 0.5
     - 0.6779
     - %FS
     - ff_cold
     - missed on the schematic
     - tt 0.357, ss_cold 0.3621, ss_hot 0.2922, ff_cold 0.6779, ff_hot 0.3401
     - transistors, extracted core
   * - headroom
     - at least 50
     - 55.6
     - mV
     - ss_hot
     - met on the schematic
     - tt 85.1, ss_cold 79.5, ss_hot 55.6, ff_cold 71.7, ff_hot 61.6
     - transistors, extracted core

.. list-table:: What each row holds
   :header-rows: 1

   * - Row
     - What it holds
   * - error_typical
     - Multiplication error after trim, ix and iy over -10 to 10 uA, typical corner (transistors, extracted core)
   * - error_corners
     - Multiplication error at every corner with the trim codes found at typical (transistors)
   * - mismatch_yield
     - Share of 40 mismatch samples at slow process, each trimmed at 1.8 V and 27 C, within 5% error at 1.62 V and -40 C (at least 38 of 40)
   * - squarer_zin
     - Squarer input impedance from DC to 1 MHz, largest of the four squarers (extracted core)
   * - output_zout
     - Output impedance at 1 kHz, least over an output voltage of 0.5 to 1.2 V (extracted core)
   * - bandwidth
     - Small-signal -3 dB bandwidth from iy to the output with ix at 10 uA, least over iy from -10 to 10 uA (extracted core). At every corner the least is at iy = +10 uA. Into the load of the pin table. A mirror with a higher input impedance at full-scale IOUT lowers it.
   * - supply_current
     - Supply current at typical, largest over the input range, taken from a transient (transistors)
   * - squarer_phase_margin
     - Phase margin of the feedback loop around each squarer input, least of the four
   * - startup
     - Time from the end of a 5 us supply ramp until the output stays within 1% of full scale of its settled value, which must lie within 5% of full scale of the product; inputs at zero and at 10 uA
   * - model_agreement
     - Largest difference in multiplication error over the grid between the Verilog-A model and the transistors, same corner
   * - error_corners_stretch
     - Stretch: multiplication error within 3% of full scale at every corner, trim codes from typical
   * - ix_feedthrough
     - Stretch: ix feedthrough to the output at 100 kHz with iy at zero and ix at zero. With ix at +5 to +10 uA it misses -40 dB at ff_hot.
   * - record_thd
     - THD of the current reference over a 20 ms record of a 50 Hz rectified sine times a stepped error current (model)
   * - supply_current_corners
     - Supply current at every corner, largest over the input range, taken from a transient (transistors); printed only
   * - translinear_phase_margin
     - Phase margin of each squarer's translinear loop (loop node to loop-sink gate), least of the four
   * - boost_phase_margin
     - Phase margin of the two gain-boost loops of the output cascodes
   * - servo_phase_margin
     - Phase margin of the gain servo's integrator loop (integrator node to steering gate)
   * - replica_phase_margin
     - Phase margin of the gain servo's replica translinear loop (replica loop node to follower gate)
   * - offset_step
     - Offset trim step at IOUT at the trim condition, 50 +- 5 nA
   * - offset_range
     - Offset trim range at IOUT each way at the trim condition, 1.55 uA or more
   * - gain_step_low
     - Smallest gain trim step at the trim condition, 1 +- 0.2 %
   * - gain_step_high
     - Largest gain trim step at the trim condition, 1 +- 0.2 %
   * - iout_pin_low
     - Lowest IOUT pin voltage over the grid with the bench load, inside the output compliance range
   * - iout_pin_high
     - Highest IOUT pin voltage over the grid with the bench load, inside the output compliance range
   * - trim_code_drift
     - Distance of the trim codes found at typical from the committed nominal codes (gain steps plus offset steps)
   * - squarer_gain_held
     - Gain error of the multiplier at each corner with the typical codes (budget: trim step and law drift)
   * - squarer_shape
     - Largest residual of the grid after a bilinear fit, at each corner (square-law shape)
   * - headroom
     - Least VDS - VDsat over every transistor that must stay saturated, loop sinks included, at four input points, at the nominal codes and with every DAC bit set (switches and code inverters, which work in triode, are left out)

.. results:end

The start-up bench gives no value at ff_hot, where the settled output
misses the product by more than 5 %FS because of the gain drift, and at
ss_cold, where the output at zero input has not settled after 40 us. The By
corner column gives its figure at the other corners. The trim step and range rows
are simulated at each process corner, with the supply at 1.8 V and the
temperature at 27 C.

Trim
----

.. list-table:: Trim codes
   :header-rows: 1

   * - Code
     - Bits
     - Range
     - Step
   * - G[3:0]
     - 4, offset binary, G = 8 at the centre
     - gain from 1.08 (G = 0) to 0.93 (G = 15) times its value at G = 8,
       which is the squarer bias moving by -8 to +7 %
     - about 1 % of the gain, a higher code lowers it
   * - OS[5:0]
     - 5 bits of magnitude and a sign
     - -1.55 to +1.55 uA at IOUT
     - 50 nA at IOUT

Trim is done once, at 1.8 V and 27 C, with the application's own IBIAS source:

1. Set OS = 0. For each gain code, measure IOUT(10, 10) and IOUT(10, -10)
   (ix and iy in uA) and take the gain as their difference over 20 uA. The
   difference cancels the offset. Keep the code whose gain is nearest 1.
2. With that gain code, set ix = iy = 0 and keep the offset code that brings
   IOUT nearest zero.

For example, OS = 33 (OS[5] = 1, magnitude 1) subtracts 50 nA at IOUT. The
nominal codes found at tt on the extracted core are G = 6 and OS = 34. They
are written to benches/trim_codes.spice by ``make trim``, and the rows held at
every corner and the curves below use them. siaq/trim.py carries out both
searches on a testbench. It starts from the nominal codes and walks by secant
to the pair of codes that straddles the target.

Main curves
-----------

Every curve below was written by scripts/datasheet_figures.py from the model
bench (benches/model.py) of ``make datasheet`` on commit 75d90e1. The bench
simulates siaq_core extracted from its layout, inside the schematics of the
other blocks, at the nominal codes, and fits the model at the same corner.

.. figure:: figures/error_surface_core_tt.png

   Multiplication error after trim over the 21 by 21 grid at tt, 1.8 V and
   27 C, transistors with the extracted core. ``make datasheet`` on commit
   75d90e1, model bench at tt. The largest error, 0.59 %FS, stands at the
   two corners where ix and iy have opposite signs. At the corners where
   they share a sign it is -0.08 and -0.17 %FS, and along the axes it stays
   within 0.11 %FS.

.. figure:: figures/error_corners.png

   Largest error over the grid at each corner with the codes from tt, from
   the transistors (extracted core) and from the model fitted at that corner.
   ``make datasheet`` on commit 75d90e1, model bench at the five corners. The
   transistor figures are those of the error row at every corner. Most of
   each is gain error, as the model's gain term of 0.965 to 1.051 over the
   corners shows (parameter table below).

.. figure:: figures/pin_impedance.png

   Impedance of the IX and IY pins from 1 Hz to 100 MHz with both inputs at
   zero, transistors with the extracted core. ``make datasheet`` on commit
   75d90e1, model bench at the five corners. The bench source's own 1 Mohm
   in parallel with 200 fF is taken out.

.. figure:: figures/output_impedance.png

   Output impedance at 1 kHz against the IOUT pin voltage with both inputs at
   zero, transistors with the extracted core. ``make datasheet`` on commit
   75d90e1, model bench at the five corners. The output impedance row also
   takes full-scale inputs and reads lower there.

.. figure:: figures/iy_response.png

   Response from iy to IOUT with ix at 10 uA and iy at the level of the
   five (-10, -5, 0, 5 and 10 uA) where the transistors are slowest,
   transistors with the extracted core (solid, with their -3 dB frequency)
   and the model (dotted). ``make datasheet`` on commit 75d90e1, model bench
   at the five corners.

.. figure:: figures/power_factor_record.png

   Power-factor record on the model at tt, 1.8 V and 27 C, with a 50 Hz
   rectified line of 10 uA peak on ix and iy stepped to 2, 5 and 8 uA, each
   held for two line cycles. IOUT is shown unfolded with the line's
   polarity. ``make datasheet`` on commit 75d90e1, model bench at tt.

Layout
------

.. figure:: figures/siaq_core_layout.png

   siaq_core as drawn by ``make layout`` (scripts/layout_core.py) and plotted
   by scripts/plot_layout.py, 904 by 1217 um. The drawing itself, not an
   extraction, in the figure as committed with 9dbada3.

siaq_core holds the four squarers, the gain servo and the output mirror, and
it is the one block drawn so far. The bias array, the splitter and the trim
DACs are still schematics. In the CI run of commit c47fe1b, signoff/core.toml
found the drawing clean in DRC and matched it to its schematic in LVS, and
every transistor row above simulates it extracted.

Devices are placed in matched groups, one row a group, with a shorted dummy at
each end. The devices that carry the same name in every squarer form one
group, so M3 of squarer 1 is interleaved and in common centroid with M3 of
squarers 2 to 4. The devices that must match within one function are not. The
five devices of one translinear loop sit on five rows, and the output mirror's
ratio units are interleaved in netlist order. The specification's item that
asks for the squarers and the output mirror in common centroid with dummies is
therefore open, and it stands in signoff/pending.

Model
-----

The model is a continuous-time Verilog-A module, model/siaq.va, compiled with
OpenVAF by ``make model`` into build/model/siaq.osdi. It stands for the whole
macro at its nominal codes and with a 10 uA IBIAS, and it has pins for IX, IY,
IOUT and VSS only. In ngspice the library is loaded with ``osdi
build/model/siaq.osdi`` (``pre_osdi`` inside a deck's control section), and an
instance takes the card of its corner::

   N1 ix iy iout vss siaqm
   .model siaqm siaq gain=1.01493275 c0=3.04790371e-05 ...

The cards are written to build/datasheet/CORNER/spec/model/CORNER/siaq_model.spice
by ``make datasheet``.

With IFS = 10 uA and x, y the currents into the pins in units of IFS, the
model computes::

   sx   = (V(IX) - vinx) / (rinx IFS)
   x    = sx (1 + px2 sx + px3 sx^2)                 tangent beyond |sx| = 2
   fx   = x (1 + kx2 x + kx3 x^2)
   P    = gain fx fy + c0 + x (ex1 + ex2 x + ex3 x^2) + y (ey1 + ey2 y + ey3 y^2)
   IOUT = IFS P / (1 + s / (2 pi fpole)) - (V(IOUT) - vout0) / rout

and the same for y with viny, riny, py2, py3, ky2 and ky3. IOUT is positive
out of the pin. The pin's cubic goes on as its tangent beyond twice full
scale, so the pin stays monotonic and the operating point has one root.

benches/model.py fits every parameter from transistor runs at the same corner:

.. list-table:: Model fit
   :header-rows: 1

   * - Parameters
     - Run
   * - gain, c0, kx2, kx3, ky2, ky3, ex1 to ex3, ey1 to ey3
     - six dc sweeps, each input from -10 to 10 uA in 0.5 uA steps with the
       other at -10, 0 and 10 uA, fitted by least squares against the
       currents that flow into the pins
   * - rinx, riny
     - real part of each pin's impedance at 1 Hz, from a small-signal run
       with both inputs at zero
   * - vinx, viny
     - the pin's operating point at zero input, less rin times the current
       into the pin
   * - px2, px3, py2, py3
     - what rin alone leaves of the pin voltage in the dc sweep of that pin
       with the other input at zero
   * - rout, vout0
     - output impedance at 1 kHz with IOUT forced to 0.85 V and both inputs at
       zero, vout0 held at 0.85 V
   * - fpole
     - moved until the model's -3 dB frequency from iy, with ix at 10 uA, is
       within 1 % of the transistors' least over iy at -10, -5, 0, 5 and
       10 uA, read at that iy

The bench then runs the model over the same 21 by 21 grid as the transistors,
and the largest difference in error is the agreement row. The fitted values
at each corner follow. The x and y parameters come out equal, as expected,
because the macro is symmetric in ix and iy and no mismatch is simulated here.

.. model-parameters:begin

Written by scripts/datasheet_figures.py from the model bench runs of ``make datasheet`` on commit 75d90e1.

.. list-table:: Model parameters at each corner, nominal codes
   :header-rows: 1
   :stub-columns: 1

   * - Parameter
     - Unit
     - tt, 1.8 V, 27 C
     - ss_cold, 1.62 V, -40 C
     - ss_hot, 1.62 V, 125 C
     - ff_cold, 1.98 V, -40 C
     - ff_hot, 1.98 V, 125 C
   * - gain
     -
     - 1.008
     - 0.9777
     - 1.051
     - 0.9652
     - 1.045
   * - c0 (as offset at IOUT)
     - nA
     - -6.578
     - -24.79
     - -45.16
     - 50.97
     - -22.75
   * - kx2
     - 10^-3
     - -0.06228
     - -0.1976
     - -0.08558
     - -0.02889
     - 0.2391
   * - kx3
     - 10^-3
     - -2.294
     - -3.209
     - 0.9393
     - -4.449
     - -0.09158
   * - ky2
     - 10^-3
     - -0.06228
     - -0.1976
     - -0.08558
     - -0.02889
     - 0.2391
   * - ky3
     - 10^-3
     - -2.294
     - -3.209
     - 0.9393
     - -4.449
     - -0.09158
   * - ex1
     - 10^-3
     - 0.2839
     - -1.992
     - 0.2822
     - 0.7081
     - 3.098
   * - ex2
     - 10^-3
     - 1.422
     - 1.086
     - 0.9943
     - 2.623
     - 1.535
   * - ex3
     - 10^-3
     - -0.001079
     - 0.00604
     - -0.008967
     - -0.001293
     - -0.008467
   * - ey1
     - 10^-3
     - 0.2839
     - -1.992
     - 0.2822
     - 0.7081
     - 3.098
   * - ey2
     - 10^-3
     - 1.422
     - 1.086
     - 0.9943
     - 2.623
     - 1.535
   * - ey3
     - 10^-3
     - -0.001079
     - 0.00604
     - -0.008967
     - -0.001293
     - -0.008467
   * - vinx
     - V
     - 0.6563
     - 0.7084
     - 0.6235
     - 0.6789
     - 0.5933
   * - viny
     - V
     - 0.6563
     - 0.7084
     - 0.6235
     - 0.6789
     - 0.5933
   * - rinx
     - ohm
     - 3019
     - 2697
     - 3666
     - 2592
     - 3558
   * - riny
     - ohm
     - 3019
     - 2697
     - 3666
     - 2592
     - 3558
   * - px2
     -
     - 0.1829
     - 0.1912
     - 0.1878
     - 0.1817
     - 0.1814
   * - px3
     -
     - 0.008477
     - 0.01234
     - 0.008204
     - 0.009883
     - 0.006063
   * - py2
     -
     - 0.1829
     - 0.1912
     - 0.1878
     - 0.1817
     - 0.1814
   * - py3
     -
     - 0.008477
     - 0.01234
     - 0.008204
     - 0.009883
     - 0.006063
   * - rout
     - Mohm
     - 665.1
     - 552.3
     - 531.4
     - 682.1
     - 516.8
   * - vout0 (fixed)
     - V
     - 0.85
     - 0.85
     - 0.85
     - 0.85
     - 0.85
   * - fpole
     - MHz
     - 15.51
     - 16.62
     - 10.81
     - 21.83
     - 13.88
   * - fit residual over the six sweeps
     - %FS
     - 0.0233
     - 0.0130
     - 0.0200
     - 0.0623
     - 0.0383
   * - agreement with the transistors over the grid
     - %FS
     - 0.0264
     - 0.0203
     - 0.0574
     - 0.0608
     - 0.0591

.. model-parameters:end

The kx and ky terms bend each input ahead of the product, and the ex and ey
terms are each input's own error at the output, in units of IFS. The table
gives c0 as the offset it makes at IOUT, rout in Mohm and fpole in MHz, while
the card takes them in units of IFS, ohm and Hz. vout0 is not fitted.

Power-factor record
~~~~~~~~~~~~~~~~~~~

At tt the model runs a record of 120 ms. ix is a 50 Hz rectified sine of
10 uA peak, and iy steps to 2, 5 and 8 uA over 100 us and holds each step for
two line cycles. IOUT is unfolded with the line's polarity, and the THD of
harmonics 2 to 40 is taken over the last whole line cycle of each step, when
the step has settled.

.. list-table:: THD of the current reference, model at tt, ``make datasheet`` on commit 75d90e1
   :header-rows: 1

   * - iy
     - THD
   * - 2 uA
     - 0.2612 %
   * - 5 uA
     - 0.0594 %
   * - 8 uA
     - 0.0215 %

Operating notes
---------------

* IBIAS sets every current in the macro. A change of IBIAS scales the
  squarers' bias and the standing currents together, so the gain follows it,
  and the gain must be trimmed with the application's own IBIAS source.
* The codes are static pins, decoded by inverters inside the DACs. The time
  IOUT takes to follow a code change has not been simulated.
* SIAQ has no clocked logic.
* The output compliance is 0.5 to 1.2 V. The output impedance is held to its
  row over that range only, and it falls toward both ends of the range.
* The model has no IBIAS pin, so a bias source in a deck around it needs a
  load of its own. The record's deck uses 65 kohm from IBIAS to ground.

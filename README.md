# SIAQ

SIAQ is a trimmed current-mode four-quadrant multiplier, a hard macro on the SKY130 kit (sky130A). It multiplies the rectified-line current by the error-amplifier current to form the current reference of the power-factor-correction loop in an on-board charger controller, and delivers IOUT = ix·iy / 10 µA for ix and iy from -10 to 10 µA. It runs from one supply of 1.62 to 1.98 V over -40 to 125 °C and takes one 10 µA bias current. A 4-bit gain code and a 6-bit offset code, both static pins, trim it at 1.8 V and 27 °C.

```
            IBIAS 10 uA
                |
             [bias]  every offset, standing current, u_ref and cascode bias from one pfet unit
                |
   [gain DAC] -> [gain servo]   I_G = 10 uA x (1.08 - 0.01 G), IB set so that a replica's excess is I_x = 2 I_G / 25
                |
IX --+--> [splitter] --u1 = +(ix + iy)--> [squarer 1] --O1--+
IY --+    pfet_01v8    u2 = -(ix + iy)--> [squarer 2] --O2--+--> [output mirror] --> IOUT
          mirrors      u3 = +(ix - iy)--> [squarer 3] --O3--+    2.5 (O1 + O2 - O3 - O4)   ^
                       u4 = -(ix - iy)--> [squarer 4] --O4--+                              |
                                                              [offset DAC] OS[5:0] -------+
```

Each squarer holds its input low with a regulated cascode (a common-source amplifier drives the cascode whose source is the input) and squares the remainder in an alternating translinear loop of five identical nfet_01v8_lvt devices. A gain servo sets the squarers' bias current from a replica loop, so the gain is a ratio of bias currents rather than the drifting coefficient of the square law. The circuit and its budgets are described in *SIAQ design notes*, the failures met while building it and the attempts at every missed row in *SIAQ design failures and recorded attempts*, and the reviews of the plan and of the design in *SIAQ design review* (all three in doc/).

## Results

The table below is copied by `scripts/results_table.py` from the last whole sign-off run, a local `make signoff` of the tree committed as 75d90e1 (about 38 minutes on 8 cores while `make crossings` shared them, SIGNOFF OPEN for the macro with 18 of 24 spec items passed and both planted circuit faults caught, SIGNOFF PASS for the core). siaq_core is simulated there from its extracted layout, and the other blocks from their schematics. Rows that are missed stand in signoff/pending with their reasons. The start-up row reads "not measured" because the bench gives no value at ss_cold and ff_hot: at ff_hot the settled output misses the product by more than 5 % of full scale, and at ss_cold the output at zero input has not settled after 40 µs. By corner gives the figures that its other corners' runs printed.

<!-- results:begin -->

Made by `signoff run signoff/siaq.toml` on commit 75d90e1, with siaq_core extracted from its layout inside the schematics of the other blocks (signoff's status column says "on the schematic" for every row). Worst is the worst corner or sample, and By corner gives each corner's figure, marked (log) where signoff recorded no value for the row and the figure is the one that corner's run printed. Source says whether a figure comes from the transistors or from the Verilog-A model. The rows are explained below the table.

| Row | Limit | Worst | Unit | Where | Status | By corner | Source |
|---|---|---|---|---|---|---|---|
| error_typical | at most 1.5 | 0.5921 | %FS | tt | met on the schematic | tt 0.5921 | transistors, extracted core |
| error_corners | at most 5 | 5.9527 | %FS | ff_cold | missed on the schematic | tt 0.5921, ss_cold 4.876, ss_hot 4.925, ff_cold 5.953, ff_hot 5.779 | transistors, extracted core |
| mismatch_yield | at least 0.95 | 0 |  | ss_cold, mean of 40 samples | missed on the schematic | ss_cold 0 (mean of 40 samples) | transistors, extracted core |
| squarer_zin | at most 250 | 203.91 | ohm | ss_hot | met on the schematic | tt 128.8, ss_cold 168.8, ss_hot 203.9, ff_cold 97.51, ff_hot 155.3 | transistors, extracted core |
| output_zout | at least 20 | 30.671 | Mohm | ss_cold | met on the schematic | tt 245.6, ss_cold 30.67, ss_hot 144.2, ff_cold 162.4, ff_hot 200.1 | transistors, extracted core |
| bandwidth | at least 10 | 10.431 | MHz | ss_hot | met on the schematic | tt 14.6, ss_cold 15.9, ss_hot 10.43, ff_cold 19.5, ff_hot 12.83 | transistors, extracted core |
| supply_current | at most 0.9 | 0.97618 | mA | tt | missed on the schematic | tt 0.9762 | transistors, extracted core |
| squarer_phase_margin | at least 55 | 61.95 | deg | ff_cold | met on the schematic | tt 63.71, ss_cold 62.56, ss_hot 66.02, ff_cold 61.95, ff_hot 64.88 | transistors, extracted core |
| startup | at most 10 |  | us |  | not measured | tt 6.77 (log), ss_cold no value, ss_hot 7.201 (log), ff_cold 6.761 (log), ff_hot no value | transistors, extracted core |
| model_agreement | at most 0.5 | 0.0608 | %FS | ff_cold | met on the schematic | tt 0.0264, ss_cold 0.0203, ss_hot 0.0574, ff_cold 0.0608, ff_hot 0.0591 | model against the transistors |
| error_corners_stretch | at most 3 | 5.9527 | %FS | ff_cold | missed on the schematic (stretch) | tt 0.5921, ss_cold 4.876, ss_hot 4.925, ff_cold 5.953, ff_hot 5.779 | transistors, extracted core |
| ix_feedthrough | at most -40 | -41.051 | dB | ff_hot | met on the schematic (stretch) | tt -68.67, ss_cold -42.28, ss_hot -50.45, ff_cold -53.56, ff_hot -41.05 | transistors, extracted core |
| record_thd | no limit | 0.2612 | % | tt | measured on the schematic (stretch) | tt 0.2612 | model |
| supply_current_corners | at most 0.9 | 1.0079 | mA | ff_cold | missed on the schematic (stretch) | tt 0.9762, ss_cold 0.9727, ss_hot 0.9478, ff_cold 1.008, ff_hot 0.9743 | transistors, extracted core |
| translinear_phase_margin | at least 55 | 58.16 | deg | ff_hot | met on the schematic | tt 59.51, ss_cold 61.79, ss_hot 61.26, ff_cold 58.7, ff_hot 58.16 | transistors, extracted core |
| boost_phase_margin | at least 55 | 87.2 | deg | ff_cold | met on the schematic | tt 87.5, ss_cold 87.96, ss_hot 88.03, ff_cold 87.2, ff_hot 87.35 | transistors, extracted core |
| servo_phase_margin | at least 55 | 64.25 | deg | ss_hot | met on the schematic | tt 72.43, ss_cold 82.36, ss_hot 64.25, ff_cold 77.98, ff_hot 65.48 | transistors, extracted core |
| replica_phase_margin | at least 55 | 58.84 | deg | ff_hot | met on the schematic | tt 61.08, ss_cold 64.78, ss_hot 63.22, ff_cold 60, ff_hot 58.84 | transistors, extracted core |
| offset_step | at least 45, at most 55 | 54.047 | nA | ff_hot temp=27 vdd=1.8 | met on the schematic | tt 53.32, ss_cold 52.27, ff_hot 54.05 | transistors, extracted core |
| offset_range | at least 1.55 | 1.6172 | uA | ss_cold temp=27 vdd=1.8 | met on the schematic | tt 1.649, ss_cold 1.617, ff_hot 1.67 | transistors, extracted core |
| gain_step_low | at least 0.8 | 0.97969 | % | ss_cold temp=27 vdd=1.8 | met on the schematic | tt 0.984, ss_cold 0.9797, ff_hot 0.9942 | transistors, extracted core |
| gain_step_high | at most 1.2 | 1.1917 | % | ff_hot temp=27 vdd=1.8 | met on the schematic | tt 1.127, ss_cold 1.11, ff_hot 1.192 | transistors, extracted core |
| iout_pin_low | at least 0.5 | 0.667 | V | ff_hot | met on the schematic | tt 0.726, ss_cold 0.775, ss_hot 0.702, ff_cold 0.743, ff_hot 0.667 | transistors, extracted core |
| iout_pin_high | at most 1.2 | 0.923 | V | ss_cold | met on the schematic | tt 0.901, ss_cold 0.923, ss_hot 0.912, ff_cold 0.898, ff_hot 0.888 | transistors, extracted core |
| trim_code_drift | at most 0 | 0 |  | tt | met on the schematic | tt 0 | transistors, extracted core |
| squarer_gain_held | at most 2.15 | 4.5732 | % | ff_cold | missed on the schematic | tt 0.1974, ss_cold 3.197, ss_hot 4.351, ff_cold 4.573, ff_hot 3.681 | transistors, extracted core |
| squarer_shape | at most 0.5 | 0.6779 | %FS | ff_cold | missed on the schematic | tt 0.357, ss_cold 0.3621, ss_hot 0.2922, ff_cold 0.6779, ff_hot 0.3401 | transistors, extracted core |
| headroom | at least 50 | 55.6 | mV | ss_hot | met on the schematic | tt 85.1, ss_cold 79.5, ss_hot 55.6, ff_cold 71.7, ff_hot 61.6 | transistors, extracted core |

| Row | What it holds |
|---|---|
| error_typical | Multiplication error after trim, ix and iy over -10 to 10 uA, typical corner (transistors, extracted core) |
| error_corners | Multiplication error at every corner with the trim codes found at typical (transistors) |
| mismatch_yield | Share of 40 mismatch samples at slow process, each trimmed at 1.8 V and 27 C, within 5% error at 1.62 V and -40 C (at least 38 of 40) |
| squarer_zin | Squarer input impedance from DC to 1 MHz, largest of the four squarers (extracted core) |
| output_zout | Output impedance at 1 kHz, least over an output voltage of 0.5 to 1.2 V (extracted core) |
| bandwidth | Small-signal -3 dB bandwidth from iy to the output with ix at 10 uA, least over iy from -10 to 10 uA (extracted core). At every corner the least is at iy = +10 uA. Into the load of the pin table. A mirror with a higher input impedance at full-scale IOUT lowers it. |
| supply_current | Supply current at typical, largest over the input range, taken from a transient (transistors) |
| squarer_phase_margin | Phase margin of the feedback loop around each squarer input, least of the four |
| startup | Time from the end of a 5 us supply ramp until the output stays within 1% of full scale of its settled value, which must lie within 5% of full scale of the product; inputs at zero and at 10 uA |
| model_agreement | Largest difference in multiplication error over the grid between the Verilog-A model and the transistors, same corner |
| error_corners_stretch | Stretch: multiplication error within 3% of full scale at every corner, trim codes from typical |
| ix_feedthrough | Stretch: ix feedthrough to the output at 100 kHz with iy at zero and ix at zero. With ix at +5 to +10 uA it misses -40 dB at ff_hot. |
| record_thd | THD of the current reference over a 20 ms record of a 50 Hz rectified sine times a stepped error current (model) |
| supply_current_corners | Supply current at every corner, largest over the input range, taken from a transient (transistors); printed only |
| translinear_phase_margin | Phase margin of each squarer's translinear loop (loop node to loop-sink gate), least of the four |
| boost_phase_margin | Phase margin of the two gain-boost loops of the output cascodes |
| servo_phase_margin | Phase margin of the gain servo's integrator loop (integrator node to steering gate) |
| replica_phase_margin | Phase margin of the gain servo's replica translinear loop (replica loop node to follower gate) |
| offset_step | Offset trim step at IOUT at the trim condition, 50 +- 5 nA |
| offset_range | Offset trim range at IOUT each way at the trim condition, 1.55 uA or more |
| gain_step_low | Smallest gain trim step at the trim condition, 1 +- 0.2 % |
| gain_step_high | Largest gain trim step at the trim condition, 1 +- 0.2 % |
| iout_pin_low | Lowest IOUT pin voltage over the grid with the bench load, inside the output compliance range |
| iout_pin_high | Highest IOUT pin voltage over the grid with the bench load, inside the output compliance range |
| trim_code_drift | Distance of the trim codes found at typical from the committed nominal codes (gain steps plus offset steps) |
| squarer_gain_held | Gain error of the multiplier at each corner with the typical codes (budget: trim step and law drift) |
| squarer_shape | Largest residual of the grid after a bilinear fit, at each corner (square-law shape) |
| headroom | Least VDS - VDsat over every transistor that must stay saturated, loop sinks included, at four input points, at the nominal codes and with every DAC bit set (switches and code inverters, which work in triode, are left out) |

<!-- results:end -->

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply, one ground |
| IBIAS | input | about 0.65 V | 10 µA sunk, from 10 MΩ ‖ 200 fF to VDD |
| IX, IY | input | V_IN, 0.656 V at typical, 0.548 to 0.731 V over corners and input | -10 to 10 µA, positive into the pin, from 1 MΩ ‖ 200 fF returned to 0.65 V |
| IOUT | output | 0.5 to 1.2 V | ix·iy / 10 µA, positive out of the pin, into 200 fF and a low-voltage nfet cascode mirror, as in the testbench: nfet_01v8 4/1 units under 4/0.5 cascodes carrying 20 µA plus IOUT, the cascode gate from a 1/8 diode at 2 µA |
| G[3:0] | input | CMOS static | gain code, offset binary, a higher code lowers the gain by about 1 % a step |
| OS[5:0] | input | CMOS static | offset code, OS[4:0] times 50 nA at IOUT, OS[5] = 1 negative |

Trim is done at 1.8 V and 27 °C. The gain code is set first, so that [IOUT(10, 10) - IOUT(10, -10)] / 20 µA is nearest 1, which cancels the offset. The offset code is then set so that IOUT(0, 0) is nearest zero. The nominal codes at typical are in benches/trim_codes.spice, written by `make trim`.

The input source's current is defined at the pin's typical level, 0.65 V, and its 1 MΩ ‖ 200 fF returns there in every testbench. Each 10 mV between the pin and the level at which the user's source current is defined adds 10 nA to that input, which is 0.1 % of full scale at IOUT at full scale of the other input. A source defined at VSS loses about 0.65 µA on each input, which no trim removes. *SIAQ datasheet* gives V_IN at each corner.

SIAQ has no clocked logic. The two codes are static pins decoded by transistor-level inverters inside the DACs, so a logic bench, the OpenROAD flow and a planted logic fault do not apply.

## Using it

Two commands set up and run everything on a fresh machine, from the repository root:

```
make demo      # trims the multiplier at typical on the schematic, prints its error and plots the error surface
make check     # unit tests, then the whole sign-off run
```

`make demo` runs on the schematic: every block, the core included, comes from cells/, and no extracted netlist is used. It trims at tt, 1.8 V and 27 °C, prints the codes it found and the largest error over the grid, and writes build/demo/error_surface.png. Its figure is therefore not the one of the typical error row, which simulates the extracted core.

`make check` compiles the model, runs `python3 -m pytest -q tests`, draws the core and then runs `signoff run` on signoff/siaq.toml and on signoff/core.toml side by side, and prints both logs when both have ended. In the CI job of commit af0070b the macro's spec rows took 27 minutes and its two faults 4 minutes, with the 40 mismatch samples and the five start-up transients taking most of it, while the core's checks took about 3 minutes beside them. The whole job took 32 minutes. CI runs `.ci/run`, which installs make and Python's venv where they are missing, checks that the tools below are on the PATH, runs `make check` and prints signoff/pending. Python packages go into a virtual environment under build/venv.

The sign-off run also plants two circuit faults, each a patch applied to a copy, and checks that the typical error row catches each. In tests/faults/splitter_copy_width.patch one of the splitter's copy units into squarer 2 is drawn twice as wide. In tests/faults/gain_dac_fixed_unit.patch the last unit of the gain DAC's fixed branch has its drain on the reference diode, which lowers I_G by about 18 % and moves the model's fitted gain from 1.015 to 0.833 at tt (`signoff sim signoff/siaq.toml model --corner tt` on a patched copy of commit 2fce614, against 1.015 unpatched in `make datasheet` on the same commit; the typical error row read 14.35 %FS there). Both faults sit outside siaq_core because the core is simulated from its extraction, which a schematic patch does not reach.

The two trim DACs also have block benches, benches/dac_gain.sp and benches/dac_offset.sp, plain ngspice decks run by hand from the repository root (`ngspice -b benches/dac_gain.sp`). They are not part of the sign-off run.

Other targets: `make model` compiles the Verilog-A model, `make datasheet` runs the model bench at the five corners and draws the datasheet's curves, `make gmid` builds the gm/ID tables and their figures, `make trim` writes the nominal trim codes, `make supply` prints the supply current path by path, `make pelgrom` and `make budget` give the Pelgrom constants and the mismatch budget, `make crossings` runs the blocks' shortest benches at the supply and passive crossings and the bandwidth at every crossing of supply and temperature with tt, ss and ff, `make law` prints the law coefficient of the squarer's matched loop over inversion level at the five corners, and `make gain-drift` splits the gain's drift over the corners into its ratios on the schematic.

## Model

model/siaq.va is a continuous-time Verilog-A model of the macro at its nominal trim codes, for system simulations and records too long for transistors. `make model` compiles it with OpenVAF into build/model/siaq.osdi, which ngspice loads with `osdi build/model/siaq.osdi`. An instance is `N1 ix iy iout vss siaqm`, with the .model card of the corner at hand. With x and y the currents into the IX and IY pins in units of the 10 µA full scale,

    IOUT = 10 µA × [gain · fx(x) · fy(y) + c0 + ex(x) + ey(y)]
    fx(x) = x (1 + kx2 x + kx3 x²),   ex(x) = ex1 x + ex2 x² + ex3 x³

and likewise for y, through one pole (fpole) and in parallel with the output resistance rout. Each input pin is a level (vinx) behind its small-signal resistance (rinx) with a cubic curvature of its own (px2, px3), so the model loses current into a 1 MΩ source as the macro does.

benches/model.py is the model bench. At each corner, on the extracted core and the nominal codes, it sweeps each input over -10 to 10 µA with the other at -10, 0 and 10 µA and fits gain, offset and the cubic terms to those sweeps, reads each pin's resistance and the output resistance from small-signal runs, fits the pole to the slowest of the iy responses with iy at -10, -5, 0, 5 and 10 µA (ix at 10 µA, the bandwidth row's points), and then runs the model over the 21 × 21 grid and compares it with the transistors' grid at the same corner. It prints agree_pct (the model_agreement row, at most 0.5 %FS) and every fitted parameter, and writes the corner's .model card to its run folder (siaq_model.spice). At tt it also runs the power-factor record on the model: ix = 10 µA·|sin(2π·50 Hz·t)| with iy stepped to 2, 5 and 8 µA, each held for two line cycles, and prints thd_pct, the THD of the reference unfolded with the line's polarity over harmonics 2 to 40, read over the last whole cycle of each step, worst of the steps. The record is on the model and the agreement compares model and transistors; every other row of the results is the transistors'. The fitted parameters at each corner are in the datasheet.

## Layout

siaq_core is the one block that is drawn so far. `make layout` runs scripts/layout_core.py, which reads the subcircuits in cells/, flattens siaq_core and draws every kit device from the SKY130 layer rules into build/gds/siaq_core.gds, and then scripts/plot_layout.py, which writes the figure doc/figures/siaq_core_layout.png. For the present netlist it prints

```
siaq_core: 325 devices in 73 matched groups on 73 rows and 34 MIM capacitors, 122 trunks, 904 x 1217 um
```

so the drawing is 904 × 1217 µm. Area was not a goal, and the devices fill a small part of it.

The script is a general placer and router. It names no device of the core, so a changed squarer, output mirror or servo is drawn again without edits, but it also carries no knowledge of which device must match which. It draws nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt with nf = 1 (an m count is drawn as separate devices) and cap_mim_m3_1, and it stops on anything else, such as an ideal capacitor.

Devices are drawn in matched groups, one row a group. The devices that have the same name in every squarer form one group (xsq1.xm3 to xsq4.xm3, for example). In a block that is used once, such as the servo or the output mirror, the devices of one model and size form a group. Each member is split into an even number of units where every unit stays 2 to 20 µm wide, and the units go in mirrored order (ABCD DCBA), so that every member has the same centroid. A member that is too narrow to split is drawn as one unit, so its group is interleaved in netlist order (ABCD) but not common centroid. A shorted dummy of the unit's size sits at each end of the group, with gate, source and drain on the body net. Halves narrower than 2 µm moved the trimmed gain code of the extracted core from 8 to 12, because the models' narrow-width terms shift the loop currents. LVS merges the parallel units and drops the dummies.

What the drawing matches is the same device across the four squarers: M3 of squarer 1 against M3 of squarers 2 to 4, for example, in common centroid with dummies. It does not match the devices that must match within one function:

- The five devices of one translinear loop (M1 to M4 and the output copy M3o) are five groups on five rows, so they are not in common centroid with each other, and no output copy shares a centroid with its loop device M3.
- The output mirror's nfet_01v8 3/2 units (the fold diode and its copy, the difference diode and its 2.5 times output copy) are one group of single units in netlist order, so its ratios are not in common centroid.
- The servo's replica loop, its IB units and the I_G diode are rows of the servo, apart from the squarers, and the two I_x/2 copies sit at the end of their diode's row.

The specification asks for the four squarers and the output mirror in common centroid with dummies, so that requirement is not met by this drawing. It stands open in signoff/pending under a key of its own.

Every group has a row of its own inside a guard ring, a p-tap ring tied to VSS around nfets and an n-tap ring tied to VDD inside the n-well of pfets. Each ring reaches metal1 through one contact at its top-left corner. Each gate, source and drain goes up on its own metal1 strap to a channel of metal2 tracks, one track a net. Two rows share a channel, the upper one drawn upside down. Metal3 trunks of 0.4 µm join the tracks of a net across channels, the supplies included, and the port labels sit on the trunks in the top cell. The MIM capacitors have a row of their own below the devices, so that no trunk crosses a capacitor plate, and the rows are ordered to keep the nets short.

signoff/core.toml signs off the drawing. `signoff run signoff/core.toml` checks DRC with the kit's KLayout deck and with Magic's full rules, matches the layout to the schematic, extracts it, and holds one row on the extracted core alone: benches/core_zin.sp feeds the core from kit bias diodes and bench currents and reads the largest squarer input impedance from DC to 1 MHz at u = -20, 0 and 20 µA, which must stay at or below 250 Ω at tt, ss_hot and ff_cold. It also plants a layout fault (tests/faults/ring_contact.patch, the contact between each guard ring and its body strap left out), which LVS must catch. Both configurations give siaq_core the schematic `cells/*.spice`, because cells/siaq_core.spice alone holds no squarer or output mirror. signoff/siaq.toml lists siaq_core with its layout in place of siaq_squarer and siaq_outmirror, so every locked row simulates the extracted core inside the schematics of the other blocks.

The Results table above gives every row on the extracted core. signoff/core.toml passed on the same clean clone (DRC, LVS, extraction, the planted layout fault, and core_zin on the core alone).

## Tools

The project needs these tools on the PATH: ngspice 45 with libngspice, OpenVAF (for the Verilog-A model), GNU make, Python 3.11 and the kit under $PDK_ROOT (sky130A). Python packages come from PyPI: numpy, scipy, matplotlib, pytest and gdstk (requirements.txt). The drawn core also needs Magic, Netgen and KLayout, which signoff runs.

The sign-off tool `signoff` judges the project against the specification. It is required, and only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that all stand in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, siaq_top wires them |
| benches/ | ngspice decks and the command benches (trim and grid, model fit, trim steps, input impedance, loop gain, headroom, law study) |
| model/ | the Verilog-A model |
| siaq/ | measurement, trim, model fit, THD and ngspice session code |
| scripts/ | gm/ID tables, Pelgrom constants and the mismatch budget, the supply path table, the gain drift split, the crossing runs, the demo, the results tables of the README and the datasheet, the datasheet's figures, the DAC netlist generator, the core layout and its plot |
| tests/ | unit tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet, design notes, failures and attempts, design review, figures, and design experiments kept as patches |

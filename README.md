# SIAQ

SIAQ is a trimmed current-mode four-quadrant multiplier, a hard macro on the SKY130 kit (sky130A). It multiplies the rectified-line current by the error-amplifier current to form the current reference of the power-factor-correction loop in an on-board charger controller, and delivers IOUT = ix·iy / 10 µA for ix and iy from -10 to 10 µA. It runs from one supply of 1.62 to 1.98 V over -40 to 125 °C and takes one 10 µA bias current. A 4-bit gain code and a 6-bit offset code, both static pins, trim it at 1.8 V and 27 °C.

```
            IBIAS 10 uA
                |
             [bias]  every offset, standing current and cascode bias from one pfet unit
                |
           [gain DAC] G[3:0]        IB = IB0 x (0.92 + 0.01 G)
                |
IX --+--> [splitter] --u1 = +(ix + iy)--> [squarer 1] --O1--+
IY --+    pfet_01v8    u2 = -(ix + iy)--> [squarer 2] --O2--+--> [output mirror] --> IOUT
          mirrors      u3 = +(ix - iy)--> [squarer 3] --O3--+    2.5 (O1 + O2 - O3 - O4)   ^
                       u4 = -(ix - iy)--> [squarer 4] --O4--+                              |
                                                              [offset DAC] OS[5:0] -------+
```

Each squarer holds its input low with a regulated cascode (a common-source amplifier drives the cascode whose source is the input) and squares the remainder in an alternating translinear loop of nfet_01v8_lvt devices. The design is described in doc/design_notes.rst, and the design review of the plan in doc/design_review.rst.

## Results

The table below is copied from the last sign-off run by `scripts/results_table.py`. Its figures come from the schematic, with junction areas and estimated wire loads. No layout is drawn yet. Rows that are missed stand in signoff/pending with their reasons.

<!-- results:begin -->
Made by `signoff run signoff/siaq.toml` on commit 047aee6, from the schematic netlists (no layout is extracted yet). Worst is the worst corner or sample; Least and Greatest span the corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Multiplication error after trim, ix and iy over -10 to 10 uA, typical corner (transistors, extracted core) | at most 1.5 | 0.7247 | %FS | tt | 0.7247 | 0.7247 | met on the schematic |
| Multiplication error at every corner with the trim codes found at typical (transistors) | at most 5 | 24.487 | %FS | ss_hot | 0.7247 | 24.487 | missed on the schematic |
| Share of 40 mismatch samples at slow process, each trimmed at 1.8 V and 27 C, within 5% error at 1.62 V and -40 C (at least 38 of 40) | at least 0.95 | 0 |  | ss_cold, mean of 40 samples | 0 | 0 | missed on the schematic |
| Squarer input impedance from DC to 1 MHz, largest of the four squarers (extracted core) | at most 250 | 171.84 | ohm | ss_hot | 71.935 | 171.84 | met on the schematic |
| Output impedance at 1 kHz, least over an output voltage of 0.5 to 1.2 V (extracted core) | at least 20 | 0.15693 | Mohm | ss_hot | 0.15693 | 18.693 | missed on the schematic |
| Small-signal -3 dB bandwidth from iy to the output with ix at 10 uA (extracted core) | at least 10 | 11.931 | MHz | ss_hot | 11.931 | 31.471 | met on the schematic |
| Supply current at typical, largest over the input range, taken from a transient (transistors) | at most 0.9 | 0.88141 | mA | tt | 0.88141 | 0.88141 | met on the schematic |
| Phase margin of the feedback loop around each squarer input, least of the four | at least 55 | 73.76 | deg | ff_cold | 73.76 | 77.73 | met on the schematic |
| Time from the end of a 5 us supply ramp until the output stays within 1% of full scale of its settled value, which must lie within 5% of full scale of the product; inputs at zero and at 10 uA | at most 10 |  | us |  |  |  | not measured |
| Largest difference in multiplication error over the grid between the Verilog-A model and the transistors, same corner | at most 0.5 |  | %FS |  |  |  | not measured |
| Stretch: multiplication error within 3% of full scale at every corner, trim codes from typical | at most 3 | 24.487 | %FS | ss_hot | 0.7247 | 24.487 | missed on the schematic (stretch) |
| Stretch: ix feedthrough to the output with iy at zero, at 100 kHz | at most -40 | -41.312 | dB | ss_cold | -69.838 | -41.312 | met on the schematic (stretch) |
| THD of the current reference over a 20 ms record of a 50 Hz rectified sine times a stepped error current (model) | no limit |  | % |  |  |  | not measured (stretch) |
| Phase margin of each squarer's translinear loop (loop node to loop-sink gate), least of the four | at least 55 | 50.52 | deg | ff_cold | 50.52 | 65.89 | missed on the schematic |
| Phase margin of the two gain-boost loops of the output cascodes | at least 55 | 62.81 | deg | ff_cold | 62.81 | 68.36 | met on the schematic |
| Offset trim step at IOUT, nominal 50 nA | at least 40, at most 60 | 59.213 | nA | ff_cold | 44.041 | 59.213 | met on the schematic |
| Offset trim range at IOUT each way, nominal 1.55 uA | at least 1.4 | 1.3413 | uA | ss_hot | 1.3413 | 1.8214 | missed on the schematic |
| Distance of the trim codes found at typical from the committed nominal codes (gain steps plus offset steps) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Gain error of the multiplier at each corner with the typical codes (budget: trim step and law drift) | at most 2.15 | 15.728 | % | ss_hot | 0.6372 | 15.728 | missed on the schematic |
| Largest residual of the grid after a bilinear fit, at each corner (square-law shape) | at most 0.5 | 7.8318 | %FS | ss_hot | 0.1254 | 7.8318 | missed on the schematic |
| Least VDS - VDsat over every transistor that must stay saturated, at four input points (the switches, code inverters and the loop sinks, which work in triode, are left out) | at least 50 | -261.9 | mV | ff_hot | -261.9 | 12.5 | missed on the schematic |
<!-- results:end -->

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply, one ground |
| IBIAS | input | about 0.65 V | 10 µA sunk |
| IX, IY | input | 0.65 V at typical | -10 to 10 µA, positive into the pin |
| IOUT | output | 0.5 to 1.2 V | ix·iy / 10 µA, positive out of the pin |
| G[3:0] | input | CMOS static | gain code, offset binary, a higher code lowers the gain by about 1 % a step |
| OS[5:0] | input | CMOS static | offset code, OS[4:0] times 50 nA at IOUT, OS[5] = 1 negative |

Trim is done at 1.8 V and 27 °C. The gain code is set first, so that [IOUT(10, 10) - IOUT(10, -10)] / 20 µA is nearest 1, which cancels the offset. The offset code is then set so that IOUT(0, 0) is nearest zero. The nominal codes at typical are in benches/nominal_trim.json, written by `make trim`.

SIAQ has no clocked logic. The two codes are static pins decoded by transistor-level inverters inside the DACs, so a logic bench, the OpenROAD flow and a planted logic fault do not apply.

## Using it

Two commands set up and run everything on a fresh machine, from the repository root:

```
make demo      # trims the multiplier at typical, prints its error and plots the error surface
make check     # unit tests, then the whole sign-off run
```

`make demo` writes build/demo/error_surface.png. `make check` runs `python3 -m pytest -q tests` and then `signoff run signoff/siaq.toml`, which takes about five minutes on 8 cores. CI runs `.ci/run`, which installs what it needs, runs `make check` and prints signoff/pending.

The sign-off run also plants one circuit fault (tests/faults/squarer_copy_width.patch, an output copy drawn wider than its loop device) and checks that the typical error row catches it.

The two trim DACs also have block benches, benches/dac_gain.sp and benches/dac_offset.sp, plain ngspice decks run by hand from the repository root (`ngspice -b benches/dac_gain.sp`). They are not part of the sign-off run.

Other targets: `make gmid` builds the gm/ID tables and their figures, `make trim` writes the nominal trim codes, `make decks` writes the bench decks from `benches/gen_decks.py`, and `make law` prints the law coefficient of the squarer's matched loop over inversion level at the five corners.

## Tools

The project needs these tools on the PATH: ngspice 45 with libngspice, GNU make, Python 3.11 and the kit under $PDK_ROOT (sky130A). Python packages come from PyPI: numpy, scipy, matplotlib and pytest (requirements.txt).

The sign-off tool `signoff` judges the project against the specification. It is required, and only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that all stand in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, siaq_top wires them |
| benches/ | ngspice decks and the command benches (trim and grid, loop gain) |
| siaq/ | measurement, trim and ngspice session code, with tests in tests/ |
| scripts/ | gm/ID tables, the demo, the README results table, the DAC netlist generator |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review and figures |

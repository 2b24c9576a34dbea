SIAQ design notes
=================

SIAQ forms IOUT = 2.5 [(O1 + O2) - (O3 + O4)], where each squarer output O_k
is one branch of a translinear loop driven by u_k = +-(ix + iy) or
+-(ix - iy). The splitter makes the four inputs from the two pins, four
identical squarers square them, a gain servo sets the squarers' bias current
from a replica squarer, and the output mirror takes the difference of the two
pairs and scales it by 2.5. The two trim DACs act on the servo's reference and
on the output mirror's sum nodes.

These notes describe the circuit as it stands in cells/ and the budgets it is
held to. Unless a figure names another run, it comes from a schematic run at
tt, 1.8 V and 27 C (``signoff sim signoff/siaq.toml BENCH --corner tt`` or
``make demo``), with the kit's junction areas and estimated wire loads. The
failures met on the way and the recorded attempts at every missed row are kept
in *SIAQ design failures and recorded attempts*. Rows that are still open are
listed in signoff/pending, with their reasons.

The circuit
-----------

Squarer
~~~~~~~

Each squarer has two loops. The input loop is a regulated cascode: the
common-source amplifier Ma (nfet_01v8_lvt 4/2 with a 10 uA pfet_01v8_lvt 16/2
load) senses the input node IN and drives the gate of the cascode Mcg
(nfet_01v8_lvt 40/0.5), whose source is IN and whose drain is the loop node
LOOP. IN sits at the VGS of Ma (about 0.645 V at tt), the same density as the
splitter diodes, so the splitter's copies see the diode VDS.

The translinear loop is an alternating loop of five identical nfet_01v8_lvt
devices (W = 9.75 um, L = 3 um), with VGS1 + VGS2 = VGS3 + VGS4. M1 and M4
share the ground-side node S0, and M2 and M3 share X, so each side of the loop
sees the same body effect. IB flows into the diodes M1 and M2, so at u = 0
both Ia (M3) and Ib (M4) equal IB whatever the device law is. IB is 12.5 uA
nominal, and the servo sets it near 13.6 uA at tt. S0 is held near 0.25 V by
a flipped voltage follower, which gives X room for its sink. The follower's
gate FV comes from one self-cascode in the gain servo (Mrt over the triode
device Mrb), shared by the four squarers and the replica, so S0 moves with the
VDsat that the sink needs.

Ia - Ib = u is closed at LOOP without a pfet in the signal path. IF brings a
33 uA source from the bias array, M4 takes Ib from it, and the nfet_01v8
mirror Nq/Nqc (1.5/1) sinks the rest, 33 uA - Ib, from IN. That sink is also
the cascode's standing current (8 to 31 uA), so IN needs no separate sink. A
second 33 uA source from the bias array feeds LOOP, which gives

    ISP = (I_F - Ib - u) + Ia, so Ia - Ib = u when ISP = I_F.

LOOP drives the loop sink Ms (nfet_01v8_lvt 60/0.5) through the source
follower Msf (160/0.5 at 8 uA). The follower's VGS lifts LOOP far enough above
IN for Mcg at every corner, while Ms, a wide lvt device in weak inversion,
needs little VDsat at X. The output copy M3o shares gate and source with M3
and sinks O = Ia = IB + u/2 + u^2/(16 IB) from OUT. O is taken from M3 and not
from M4 because M4's drain (IF) moves by 0.28 V over the input range, while
LOOP moves by about 60 mV.

Every IB is five pfet_01v8 15/4 units under a pfet_01v8_lvt 16/0.5 cascode, on
the gate PB that the gain servo sets. The cascode gate VCB comes from the gain
DAC, a narrow pfet_01v8_lvt diode at 1 uA that tracks the cascodes' VSG plus
about 0.1 V. LOOP carries 7.4 pF at typical (five MIM squares of 27 um),
the translinear loop's dominant pole.

Note that the loop devices have no cascodes. M1 and M2 sit at VDS = VGS, M3 at
LOOP and M3o at OUT, and the replica's devices at other levels again, so the
squarers follow the replica's law only as far as their drain voltages allow.
The gain drift table below shows what that costs.

.. list-table:: siaq_squarer ports
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     -
   * - IN
     - input
     - 0.60 to 0.69 V
     - u, positive into the pin
   * - OUT
     - output
     - 0.7 V to VDD - 0.3 V
     - O = Ia, sunk from the pin
   * - LOOP
     - input
     - 0.75 to 1.20 V
     - 33 uA sourced into the pin (ISP), also the translinear loop's break point
   * - IF
     - input
     - 0.70 to 1.02 V
     - 33 uA sourced into the pin, the Ib fold
   * - PB
     - input
     - gain servo diode
     - gate of the IB units
   * - VCB
     - input
     - gain DAC
     - cascode gate of the IB units
   * - PBIAS
     - input
     - bias array
     - pfet unit gate, 10 uA for 16/2
   * - BRA, BRB
     - break pair
     -
     - input loop, Ma's output and Mcg's gate, joined in siaq_top
   * - BSB
     - break pair
     -
     - follower gate, joined to LOOP in siaq_top
   * - FV
     - input
     - gain servo
     - gate of the flipped followers, from the shared self-cascode

The two 33 uA sources must match, since their difference adds to u. The fold
sources at IF are three cascoded pfet_01v8 66/4 units, 1.1 bias units each.
The source at LOOP is three uncascoded pfet_01v8 29.15/2 units, matched in
width to the fold units at tt. It is left uncascoded and at L = 2 on purpose.
The drain conductance of M3 couples LOOP to X, and at u = -20 uA, where Ib and
gm4 are large, that coupling gives LOOP a negative output conductance. The
loop then still settles, but its loop gain changes sign below 100 kHz and the
phase margin can not be read. The uncascoded source outweighs it and still
saturates with LOOP at 1.2 V and 1.62 V.

Gain servo
~~~~~~~~~~

No inversion level holds the law's coefficient within 1.5 % over the corners
(see the law study below), so the squarers' IB is set by a servo. A replica
loop of four nfet_01v8_lvt 9.75/15 devices, at a fifth of the squarer's W/L
and a fifth of its current, so at the same inversion level, is driven with
u_ref and held so that its excess Ia + Ib - 2 IB equals I_x. The gain is then
a ratio of bias-unit currents, IOUT = 4 k ix iy I_x / u_ref^2, and the gain
DAC scales I_x.

Three currents of the servo have names of their own:

.. list-table:: Servo currents
   :header-rows: 1

   * - Name
     - Current
     - At G = 8
   * - I_x
     - the replica's reference excess Ia + Ib - 2 IB, which the servo holds
     - 0.8 uA
   * - I_G
     - the gain DAC's current, 10 uA (1.08 - 0.01 G), sunk from IXR through the servo's I_G diode
     - 10 uA
   * - I_x/2
     - each of the two copies of the I_G diode, I_G/25, into RLA and into SVA
     - 0.4 uA

The replica's M3 drain RLA is forced to IB + u_ref/2 + I_x/2 by an X loop like
the squarer's, a follower and a sink with 9 pF on RLA. The follower (53/0.5
over a 4/1 current sink) runs at a third of the squarer follower's current,
and the loop sink (12/0.5) is a fifth of the squarer's. M4's drain SVA gets
IB + I_x/2 - u_ref/2 and a 0.75 pF integrator, which settles when the excess
is I_x. SVA steers a 2 uA nfet pair against the replica's G1, and the steered
current is mirrored four times into the PB diode (four pfet_01v8 15/4 units
under VCB). The bias array sinks a fixed 6 uA floor from PB as well, so every
IB (1.25 times the diode current) stays within 7.5 to 17.5 uA. The floor keeps
the replica's excess above I_x at the bottom of the range, which removes the
state with every squarer off. Each replica node gets one IB unit, 15/4 under a
3.2/0.5 cascode.

u_ref/2 (2 uA) is one 10 uA bias unit divided by five identical nfet_01v8 4/8
sinks cascoded from VCNO, so that every replica current is an exact ratio of
the bias unit. One 4/8 copy sinks u_ref/2 from SVA, and another is turned
around into RLA by pfet_01v8_lvt 15/16 devices under 42/1 cascodes on VCB. The
I_G diode is 25 pfet_01v8_lvt 3/16 units under one 210/1 cascode on VCB, and
each of its two copies is one 3/16 unit under an 8.4/1 cascode. The narrow
units raise the diode's VSG, and the wide cascode keeps its own VDsat near
90 mV, so that both keep 60 mV or more at every corner and code.

The servo's break pair SVA/SVB and the replica's RLA/RLB come out of siaq_core
and are joined in siaq_top, so the loop bench reads both on the drawn wiring.
The replica loop is read with the servo opened for AC by the bench probe,
since with the servo closed its gain turns round below the servo's crossover.
The start-up bench also holds the integrator at each end of its range until
5 us. At ss_cold with G = 15 the steering pair gives 1.74 of its 1.9 uA tail
to SD, so the servo sits near the top of its IB range with little gain left,
and its integrator settles slowly after power-up (a rerun of the CI start-up
transient on the extracted core). The startup row is listed in
signoff/pending.

Splitter and bias
~~~~~~~~~~~~~~~~~

The pins IX and IY are low-voltage cascoded nfet_01v8 diodes carrying 20 uA
plus the input. Every ratio in the splitter is built from identical units
with a cascode each, because the kit's models are binned by width and ratios
of unequal widths came out 0.6 to 0.95 % low. The nfet unit is 10/1.1 at
10 uA under an lvt 20/1 cascode on VCNS, the pfet unit pfet_01v8 28/0.7
(gm/ID about 15) under an lvt 20/0.5 cascode on VCP. A pin diode is two units,
each nfet copy two units, each pfet mirror feed one unit at half current and
its copies two units. Squarer 1 takes both pfet copies less 40 uA, squarer 2
takes 40 uA less both nfet copies, squarers 3 and 4 take one pfet copy less
one nfet copy. The pfet unit's area is what its gate net can carry with the
pole near 40 MHz at ss_hot and iy = 0.

The nfet units are short because each pin is slowest at an input of -10 uA,
where its diode carries 10 uA for seven gates and the source's 200 fF. With
them the bandwidth at iy = -10 uA is 10.5 MHz at ss_hot on the schematic,
against 9.8 MHz with units of 12/1.65. Their width holds the pin at 0.656 V
at tt. The pfet units keep their length, since at 20/0.5 they copied 20 uA
less exactly and the ix feedthrough at ff_hot rose by 1.4 dB.

The bias array copies one pfet_01v8 60/4 unit (PH) for every standing
current: the 20 uA input offsets, the 40 uA complement source at squarer 2,
the fold and loop-node sources, the gain DAC's reference and u_ref. PH and
the PBIAS reference (pfet_01v8_lvt 16/2, for the blocks' own loads) are fed
from the IBIAS diode XNr (nfet_01v8_lvt 4/2) by the uncascoded copies XNh and
XNp, so the bias unit moves with PH's level over the corners (9.570 uA at
ss_cold and 10.249 uA at ff_hot, ``make gain-drift``). VCP comes from a
cascode replica at 5 uA over about 50 kohm, so every cascoded PH unit sits at
VSD = 0.26 V, its VDsat plus 0.10 to 0.13 V over the corners. VCNS, the nfet
cascode bias of the splitter and of the complement sink, comes from a
self-biased replica (an lvt 10/1 diode over an nfet_01v8 1/1 on the same
gate), so the bottom devices sit 0.09 to 0.13 V above VDsat. The output
mirror keeps its own level VCPO (0.35 V), which its shape depends on. The
complement sink's reference and units are nfet_01v8 96/6 (576 um^2). VCP and
VCNS are decoupled by 2 pF each, because the splitter's signal currents
couple into them through the cascode gates.

The levels at which the IX and IY pins sit over the corners and the input
range (V_IN) are given in *SIAQ datasheet*.

Output mirror and trim DACs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output mirror folds the pair sums into nfet_01v8 ratios, so no ratio that
carries a pair sum sits on pfet_01v8_lvt. Fourteen pfet_01v8 16/8 units of
about 2.8 uA (39 uA a side), under one lvt 60/0.5 cascode on VCPO a group,
feed SUMP and SUMN. A common-gate lvt 80/0.5 device on each sum node passes
the excess on. SUMN's excess goes into an nfet_01v8 3/2 diode of two units,
whose 1:1 copy subtracts it at the difference node DIF, where SUMP's excess
arrives. The difference feeds a two-unit nfet_01v8 2.4/1.2 diode, and five
units sink 2.5 times its current from IOUT. The standing current comes from
weak-inversion pfet_01v8 60/4 units of 4.2 uA, two into SUMP and five at IOUT,
under pfet_01v8_lvt cascodes biased from a strongly inverted lvt diode. The
fold's sources carry no signal, so their mismatch is offset only.

The difference diode carries the standing current less IOUT / 2.5, so its
current, and the pole at DIF with it, falls as the output rises. At
ix = iy = 10 uA it keeps 4.1 uA of the 8.4 uA standing current at ss_hot
(schematic operating point). DIF carries the seven gates of the diode and
its copy, so the units are short. Their W/L of 2 holds DIF low enough that
the common-gate device on SUMP keeps its margin at ff, 125 C and 1.62 V with
IOUT near -10 uA. The diode's cascode (lvt 24/0.5) and
the output cascode (lvt 60/0.5) are wide, which keeps the output impedance
at IOUT = 0.5 V at ss_cold with the shorter units. The standing and output
sources draw 29.7 uA together (``make supply``, schematic, tt).

Three boosters hold the output cascodes: two matched common-source stages on
the nfet cascodes of the diode and the output (BOA/BOB, BDA/BDB), and a
follower, nfet pair and pfet mirror stage (BPA/BPB) that holds the output
source's drain at the standing source's drain. Each has a 10 x 10 um MIM
capacitor, without which the diode's loop had -17 degrees of phase margin.
The common-source stages are nfet_01v8_lvt 6/1, whose VGS sets the drains of
the diode and output units. That level falls by about 160 mV from cold to
hot, so at ss_cold the output cascode sits near its knee with IOUT at 0.5 V.

The gain DAC makes I_G from ten nfet_01v8 2/8 coarse units at 1 uA and
100 nA fine units: a fixed branch of nine coarse units and 300 nA, and four
bits of 100 to 800 nA, each steered into IXR while its code bit is low. A
higher code therefore lowers I_G, I_x and the gain, about 1 % a step. The gain
DAC also makes VCB for the IB cascodes.

The offset DAC copies one nfet unit of the output mirror's reference (about
0.3 uA, into the DAC's IREF) into 14 self-cascoded pfet_01v8 units of about
21 nA each (1/16 under a 4/1 top). Every bit is made of these identical
units, lvt pfet switches steer them into SUMN, or into SUMP when OS5 = 1, and
the mirror's gain of 2.5 makes the 50 nA step at IOUT. Both DACs decode their
codes with transistor-level inverters. The reference node OFS carries the
gates of every DAC unit and is pulled down by one 0.28 uA unit, so after
power-up it comes down from 1.2 V at 6 us to its 0.455 V level only at 14 us
(the same rerun of the start-up transient, with every DAC bit set).

Device thresholds from the gm/ID tables
---------------------------------------

We size the SIAQ devices from gm/ID tables rather than from hand formulas.
The tables and figures in this section are made by ``make gmid``, which runs
``scripts/gmid.py``. It sweeps single kit devices at schematic level in ngspice,
so nothing here includes layout parasitics. Every device is W = 4 um with
nf = 1, at L = 0.5, 1, 2 and 4 um, with VDS = 0.6 V and VSB = 0. The pfets
are swept with mirrored polarities, and all voltages below are magnitudes.

.. list-table:: Sweep conditions
   :header-rows: 1

   * - Condition
     - Model corner
     - Temperature
   * - tt
     - tt
     - 27 C
   * - ss
     - ss
     - -40 C
   * - ff
     - ff
     - 125 C

The script writes one table per device and condition (for example
``build/gmid/nfet_01v8_lvt_tt.csv``) and one figure per device
(``doc/figures/gmid_nfet_01v8_lvt.png``) that plots current density and fT
against gm/ID. The operating-point values come from the BSIM4 instance inside
the kit subcircuit. We add the overlap capacitances to the intrinsic cgg before
computing fT, because cgg alone leaves out roughly a tenth of the gate
capacitance at L = 1 um.

.. list-table:: Table columns
   :header-rows: 1

   * - Column
     - Meaning
   * - ``length_um``
     - drawn channel length (um)
   * - ``vgs_V``
     - gate-source voltage (V)
   * - ``id_w_uA_um``
     - current density ID/W (uA/um)
   * - ``gm_id_S_A``
     - gm/ID (1/V)
   * - ``ft_Hz``
     - gm / (2 pi Cgg), Cgg including overlaps (Hz)
   * - ``gm_ro``
     - intrinsic gain gm/gds
   * - ``vdsat_V``
     - saturation voltage reported by the model (V)

To size a device, look up the current density and VGS at the chosen gm/ID:

.. code-block:: console

   $ python3 scripts/gmid_lookup.py nfet_01v8_lvt tt 1 10
   nfet_01v8_lvt tt L=1 um gm/ID=10: ID/W=4.556 uA/um VGS=0.659 V

The same lookup is available as ``gmid_lookup.at_gm_id()`` from Python. A
sizing comment then reads "sized at gm/ID = 10 from the tt table". Note that
the pfet_01v8 model has a shoulder in moderate inversion (near gm/ID = 17 at tt
and 21 at ss, visible in ``gmid_pfet_01v8.png``), so there gm/ID is not
monotonic in VGS. The lookup takes the crossing at the highest VGS.

.. figure:: figures/gmid_pfet_01v8.png

   pfet_01v8 current density and fT against gm/ID, from the schematic-level
   ngspice sweeps of ``make gmid``. Solid lines are tt at 27 C, dashed lines ss
   at -40 C and dash-dotted lines ff at 125 C.

Thresholds at slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

An estimate from the model cards put the pfet_01v8 threshold near 1.15 V and
the nfet_01v8_lvt threshold near 0.51 V at ss and -40 C. We read the threshold
from the tables as the VGS at a low current density of 0.1 uA/um, at
L = 1 um. The second table gives VGS at 2.5 uA/um, which is a full-scale input
current of 10 uA in a W = 4 um device.

.. list-table:: VGS (V) at ID/W = 0.1 uA/um, L = 1 um
   :header-rows: 1

   * - Device
     - tt 27 C
     - ss -40 C
     - ff 125 C
   * - nfet_01v8
     - 0.54
     - 0.61
     - 0.45
   * - nfet_01v8_lvt
     - 0.43
     - 0.51
     - 0.34
   * - pfet_01v8
     - 0.99
     - 1.12
     - 0.80
   * - pfet_01v8_lvt
     - 0.45
     - 0.67
     - 0.18

.. list-table:: VGS (V) at ID/W = 2.5 uA/um, L = 1 um
   :header-rows: 1

   * - Device
     - tt 27 C
     - ss -40 C
     - ff 125 C
   * - nfet_01v8
     - 0.72
     - 0.77
     - 0.66
   * - nfet_01v8_lvt
     - 0.61
     - 0.66
     - 0.54
   * - pfet_01v8
     - 1.26
     - 1.35
     - 1.13
   * - pfet_01v8_lvt
     - 0.76
     - 0.92
     - 0.55

The tables confirm the estimate. At ss and -40 C the pfet_01v8 threshold is
1.12 V and the nfet_01v8_lvt threshold is 0.51 V.

The consequence for headroom is severe for the pfet_01v8 at the ss_cold
corner (ss, -40 C, 1.62 V supply). A pfet_01v8 diode carrying 10 uA in W = 4, L = 1 um needs 1.35 V at
ss and -40 C, so its gate sits only 0.27 V above ground. Whatever hangs below
that diode must work in those 0.27 V, and an nfet_01v8_lvt at the same current
density already needs about 0.10 V of VDS to stay saturated. Longer devices make
it worse: at L = 2 um the same diode needs 1.47 V, and at L = 4 um it needs
1.63 V, which is more than the supply. A pfet_01v8_lvt diode needs 0.92 V at
the same point and leaves 0.70 V. The matched sources of the macro stay on
pfet_01v8, which matches better, but run at low current density: the bias
unit PH (60/4 at 10 uA), the IB units (15/4 at 2.5 uA) and the output mirror's
fold and standing sources (16/8 and 40/4 near 2.8 uA). Their cascodes, the
loads on PBIAS and the output mirror's common gates are pfet_01v8_lvt.

The low pfet_01v8_lvt threshold has its own cost at ff and 125 C. With VSG = 0
the device still conducts 0.045 uA/um at L = 0.5 um and 0.006 uA/um at
L = 1 um, so a W = 4 um switch that is meant to be off leaks 180 nA and 24 nA
respectively. Against a 10 uA full scale these are not negligible. At
L = 2 um the leakage drops to 0.002 uA/um (9 nA for W = 4 um), so pfet_01v8_lvt
devices that must turn off should be 2 um long or longer.

Law coefficient over inversion level
------------------------------------

Without a servo the gain of SIAQ would be the curvature of the squarer's law,
so we measured it on a matched loop alone before sizing the squarer.
``make law`` runs ``benches/squarer_law.py``, which writes one plain ngspice
deck per corner with nine loops side by side (kit devices at schematic level,
ideal sources). Each loop has five identical
nfet_01v8_lvt devices at L = 3 um, ideal 12.5 uA sources into M1 and M2, the
ground-side node held at 0.25 V, the drains held near their levels in the
squarer (0.9 V, 0.6 V and 0.9 V), and Ia - Ib = u closed by an ideal high-gain
sink at X. The width sets the overdrive at IB, from 0.11 to 0.51 V at tt. For
each level and corner the bench prints I0/IB at u = 0, the coefficient

    c = (O(+u) + O(-u) - 2 O(0)) O(0) / u^2

at u = 10 and 20 uA (0.125 for the square law), and the shape, which is the
largest residual of the multiplier grid that four such squarers would give
after a bilinear fit, in %FS. The squarer is sized at W = 9.75 um:

.. list-table:: Law coefficient of the matched loop at W = 9.75 um, nfet_01v8_lvt L = 3 um, IB = 12.5 uA (``make law``)
   :header-rows: 1

   * - W (um)
     - Vov at IB (V)
     - Corner
     - I0/IB
     - c at 10 uA
     - c at 20 uA
     - c at 20 uA against tt
     - Shape (%FS)
   * - 9.75
     - 0.156
     - tt
     - 0.9890
     - 0.1418
     - 0.1414
     - +0.0%
     - 0.193
   * - 9.75
     - 0.124
     - ss_cold
     - 0.9843
     - 0.1463
     - 0.1452
     - +2.7%
     - 0.446
   * - 9.75
     - 0.209
     - ss_hot
     - 0.9899
     - 0.1319
     - 0.1332
     - -5.8%
     - 0.437
   * - 9.75
     - 0.123
     - ff_cold
     - 0.9872
     - 0.1473
     - 0.1460
     - +3.3%
     - 0.501
   * - 9.75
     - 0.206
     - ff_hot
     - 0.9921
     - 0.1330
     - 0.1342
     - -5.1%
     - 0.376

No level of the sweep holds c within 1.5 % of its typical value at every
corner. Strong inversion (0.3 V and more) loses 19 to 23 % at 125 C to
mobility degradation, and the weakest level (W = 18 um) still moves by -2.9
to +2.9 %, while its shape, at 0.9 to 1.6 %FS, is three times the budget.
W = 9.75 um (0.16 V at tt) has the flattest shape, within 0.50 %FS, while c
moves by -5.8 to +3.3 %. The squarer is sized there, and the gain servo takes
out the drift of c. ``make law`` prints the whole sweep.

Error over the corners
----------------------

With the nominal codes from ``make trim`` (G = 6, OS = 34) the typical error
is 0.59 %FS, and error_held on the extracted core gives 4.88 %FS at ss_cold,
4.93 at ss_hot, 5.95 at ff_cold and 5.78 at ff_hot, with gain errors of
3.20, 4.35, 4.57 and 3.68 % in size (whole sign-off run of this design). The
square-law shape after a bilinear fit stays within 0.5 %FS except at ff_cold,
0.678 %FS on the extracted core. The error_corners,
squarer_gain_held and squarer_shape rows are listed in signoff/pending.

Nearly all of the corner error is gain. The servo removes the law's drift, but
the gain still moves with ratios that it does not see. ``make gain-drift``
splits the gain of the schematic into them, at the nominal codes.

.. list-table:: Gain drift from tt by ratio, in percent (make gain-drift, schematic, G = 6, OS = 34)
   :header-rows: 1

   * - Corner
     - Gain
     - Splitter squared
     - Output mirror
     - I_x / u_ref^2
     - Replica law / I_x
     - Tracking
     - Output copy (part of tracking)
   * - ss_cold
     - -2.04
     - -0.57
     - -0.01
     - 3.60
     - -1.28
     - -3.67
     - -1.13
   * - ss_hot
     - 3.35
     - -0.21
     - -0.04
     - 0.43
     - -0.02
     - 3.17
     - -0.20
   * - ff_cold
     - -3.85
     - 0.22
     - 0.01
     - -0.92
     - 0.16
     - -3.34
     - 0.47
   * - ff_hot
     - 2.15
     - 0.49
     - -0.00
     - -2.70
     - 0.77
     - 3.67
     - 1.12

The splitter and the output mirror stay within 0.6 %. Three larger terms
partly cancel. The reference ratio I_x / u_ref^2 moves because the bias unit
drifts against IBIAS (9.570 uA at ss_cold, 10.249 uA at ff_hot), and the gain
goes as one over it. The replica's settled law misses its I_x because the
copies into its two nodes are off by a few nA against a law of about 800 nA.
With the copies' cascodes at the diodes' density and the u_ref turn-around on
lvt, every copy error is within 5 nA and that term within 1.3 %. The largest
term is the tracking of the squarers' law against the replica's, which goes
with temperature, -3.7 % at ss_cold, -3.3 % at ff_cold and +3.2 to +3.7 % hot.
Cascodes under the loop devices turned it round (attempt 6 at error_corners in
*SIAQ design failures and recorded attempts*), so most of it comes from the
loop devices' drain voltages. The output copy term, M3o against M3, is part of
the tracking.

The Ib folds add to the tracking. Nq's drain sits at its gate, 0.14 to 0.38 V
above IN, so the L = 1 copy Nqc runs 1.2 to 3.7 % short, by an amount that
moves with the fold current and the temperature (schematic operating points at
the five corners and u = -20, 0 and +20 uA). With an ideal copy in its place
the gain drift from tt would be -1.26, +1.71, -3.07 and +0.26 % at ss_cold,
ss_hot, ff_cold and ff_hot (``make gain-drift`` with
doc/experiments/ideal_fold_copy.patch). A cascode that held the diode's drain
at IN would need its VDsat and 50 mV, about 0.15 V, between IF and IN at the
least fold current (5 to 7 uA at u = -20 uA), where IF sits only 0.10 to 0.15
V above IN.

Mismatch budget
---------------

The lines below are Pelgrom hand calculations with the pair constants of
``make pelgrom`` (A_VT of a pair 5.0 mV um for nfet_01v8, 7.3 for
nfet_01v8_lvt, 8.3 for pfet_01v8 and 14.2 for pfet_01v8_lvt) at the gm/ID of
each device at zero input. The splitter's lines were also checked by injecting
each device's sigma into a tt run with ideal squarers, which gave 0.86 uA
against 0.78 uA by hand. No Monte Carlo of the whole budget was run, and
``make budget`` was not rerun on the present design. The offset allowance at
IOUT is 0.75 uA, which the offset trim range needs.

.. list-table:: Offset sigma at IOUT, by block
   :header-rows: 1

   * - Source
     - Devices
     - sigma at IOUT (uA)
   * - squarer output copies against M3
     - M3o, M3, 29 um^2
     - 0.64
   * - squarer loop sums
     - M1 to M4, 29 um^2
     - 0.45
   * - squarer Ib folds
     - Nq, Nqc, 1.5 um^2
     - 0.86
   * - squarer IB copies
     - 5 units pfet_01v8 15/4
     - 0.20
   * - squarer loop-node sources against the folds
     - ISP units 29.15/2 against IF units 66/4
     - 0.35
   * - splitter pfet copies
     - 4 x 2 units 28/0.7
     - 0.70
   * - splitter nfet copies
     - 4 x 2 units 10/1.1
     - 0.63
   * - complement sources and sinks
     - PH units, nfet_01v8 96/6
     - 0.24
   * - output mirror fold sources, SUMP against SUMN
     - 14 + 14 pfet_01v8 16/8
     - 0.16
   * - output mirror nfet fold and difference ratios
     - nfet_01v8 3/2 fold units, 2.4/1.2 difference units
     - 0.50
   * - output standing current against the output source
     - pfet_01v8 60/4, 2 against 5 units
     - 0.12
   * - total (root sum of squares)
     -
     - 1.66

The table was first summed before the PBIAS, PH and complement-sink
references were cut to one unit each (attempt 1 at supply_current), which
raised the complement's sigma at squarer 1 from 0.38 to 0.53 % and the total
from about 1.36 to 1.37 uA. The splitter's nfet line and the output mirror's
lines were then scaled to the present units by Pelgrom's law, with each
device's gm/ID from a schematic operating point at tt (16.8 for the splitter's
nfet unit, 11.8 for the difference diode's unit at 4.2 uA). The squarers' Ib
fold line was scaled in the same way from 0.47 uA at 2.5/2 to its present
1.5/1 units, 0.3 times the area at about the same VGS. The total includes the
reference cut, so about 1.66 uA is the figure for the present design.

The offset sigma is more than twice its allowance, so a slow-process sample's
offset often lies beyond the trim range. The two largest lines are devices
that carry signal and sit inside a pole that the bandwidth budget needs above
40 MHz. The splitter's pfet copies, for example, would need about four times
their area for 0.35 uA, which puts their gate net's pole near 8 MHz.

The splitter's diodes and its mirror inputs also give each input an untrimmed
offset, which shows as linear feedthrough: an error e on one input gives
e times the other input over 10 uA at IOUT. Their sum is 0.37 uA of sigma on
each input (pfet mirror input 0.20, pin diode 0.25, mirror feed 0.18, input
offsets 0.06, the nfet lines scaled to the present units as above), which is
3.7 %FS at full scale. Holding it to the yield budget's 1.15 %FS at the worst
grid point needs about 0.15 % matching on 20 uA at the pin, which no passive
sizing reaches inside the bandwidth budget. It needs driven gate nets or a
trim of each input's offset.

The servo's replica error e moves the gain by e / I_x. At a fifth of the
current its sigma is about 7.6 % of I_x: the four IB units of 60 um^2 give
5.5 %, the u_ref/2 divider and flip about 4 %, the loop's VT 2.4 % and the I_x/2
copies about 2 %. That uses most of the gain trim range of -8 to +7 %.

The mismatch_yield row is listed in signoff/pending. Its recorded attempts,
with the sample figures of each run, are in *SIAQ design failures and recorded
attempts*.

Supply current
--------------

The macro's own supply current at tt, 1.8 V, 27 C and ix = iy = 10 uA is 963.0
uA (``make supply``, schematic, codes G = 6, OS = 34). The script reads every
path that leaves VDD from the operating point and checks that the paths add up
to the supply's own current. By block, the bias array takes 417.5 uA, the four
squarers 221.9, the splitter 149.5, the output mirror 115.6, the servo 53.1,
the gain DAC 4.7 and the offset DAC 1.0.

.. list-table:: Supply current by path (make supply, schematic, tt)
   :header-rows: 1

   * - Devices
     - Path
     - uA
   * - xbias.xpf#
     - fold sources of the squarers' Ib return, 33 uA each
     - 131.2
   * - xbias.xps#
     - loop-node standing-current sources, 33 uA each
     - 130.9
   * - xcore.xsq#.xmb# and xmb#e
     - squarer IB units, two IB a squarer set by the servo
     - 111.0
   * - xsplit.xpxm#, xpym#, xpxma, xpyma
     - splitter pfet mirrors, input plus its 20 uA offset
     - 149.4
   * - xcore.xsq#.xmpa
     - input amplifier loads, 10 uA each
     - 41.4
   * - xbias.xpc#
     - 40 uA complement source at squarer 2
     - 39.8
   * - xcore.xout.xpn#, xpp#, xpo#
     - output mirror fold units and output source
     - 99.4
   * - xcore.xsq#.xmsf
     - loop-sink followers, 8 uA each
     - 36.4
   * - xcore.xsq#.xpf
     - flipped-follower sources, 5 uA each
     - 21.4
   * - xbias.xpr, xph
     - PBIAS and PH reference diodes, one unit each
     - 20.5
   * - xbias.xpx#, xpy#
     - 20 uA input offsets
     - 39.8
   * - xcore.xsq#.xpsb
     - follower bias diodes
     - 11.7
   * - xbias.xpvco, xpv#
     - cascode bias replicas
     - 20.4
   * - xcore.xservo.xpx#
     - servo's I_G diode
     - 10.1
   * - xbias.xpna
     - complement sink reference, one unit
     - 10.0
   * - xbias.xpu, xpg
     - u_ref and gain DAC references
     - 20.0
   * - 41 smaller paths
     - servo, gain DAC, offset DAC, output standing current, boosters and bias replicas, each under 9 uA
     - 69.8

The limit is 0.9 mA at typical. The idd bench reads 0.976 mA at tt on the
extracted core (whole sign-off run of this design), so the
supply_current row is listed in signoff/pending. The fold and loop-node
sources, 262 uA together, must leave the input cascode about 5 uA at
u = +20 uA, where Ia = u/2 + sqrt(u^2/4 + IB^2), and the servo sets IB near
13.6 uA at tt, so they can not come down at typical even if they followed IB.

Bandwidth
---------

The bandwidth from iy with ix at 10 uA, least over iy at -10, -5, 0, 5 and
10 uA, is 14.60 MHz at tt, 15.90 at ss_cold, 10.43 at ss_hot, 19.50 at
ff_cold and 12.83 at ff_hot (bw, extracted core, whole sign-off run of this
design), against 10 MHz. At every corner the least is at iy = +10 uA, where
IOUT is at full scale.

There the signal passes squarers 1 and 2, at u = +20 and -20 uA. Each output
carries u/2 and an even part, and only the even parts add at SUMP, so the sum
is the difference of two larger responses: at ss_hot the two outputs move by
0.71 and -0.29 times iy, and fall by 3 dB at 14.6 and 17.5 MHz, but their sum
at 11.3 MHz (a probe of each output copy on the extracted core, G = 6). The
sum therefore falls off before either output does, and its bandwidth follows
the squarers' translinear loops. Their dominant pole is the 7.4 pF at LOOP,
whose least size the loop margin at ff sets (see the loop margins below), and
the MIM sits at its high end at ss_hot. The output mirror's difference diode
and the splitter follow. The diode keeps about 4 uA at full-scale positive
output, and the pins' nfet units are short so that the IY pin's pole stays
high at iy = -10 uA, where its diode carries 10 uA. The other gate nets of
the signal path are sized for poles near 40 MHz or above at ss_hot.

Headroom
--------

The headroom bench reads the least VDS - VDsat over every device that must
stay saturated, loop sinks included, at four input points, at the nominal
codes and with every DAC bit set. On the extracted core (whole sign-off run
of this design, G = 6) the least margin is 85.1 mV at tt, 79.5 at ss_cold,
55.6 at ss_hot, 71.7 at ff_cold and 61.6 at ff_hot, against 50 mV. At ss_hot
the output mirror's 8.4 uA standing current lifts SUMP, which leaves the SUMP
fold cascode less room.

The tight places are set by the thresholds above. The I_G diode is a cascoded
lvt diode with only about one VT to share between its own VDsat and its
cascode's, 0.24 V at ff_hot, which is why its units are narrow and its
cascode wide. The u_ref turn-around is on lvt at the I_G units' density, so
that UD sits near 0.7 V at ss_cold and the sink below it saturates. The IB
cascodes are 16/0.5, which keeps the IB units at 84 mV at ss_cold with G = 15.
In the output mirror, the boosters' nfet_01v8_lvt 6/1 stages lift SDD and SOD
at 125 C, and the fold cascodes are nfet_01v8 20/0.5, which sit lower on VCNO
with less VDsat. The boosters' level falls by about 160 mV from cold to hot,
so at ss_cold the output cascode XNok sits near its knee with IOUT at 0.5 V.
The output impedance there is 30.7 Mohm on the extracted core (whole
sign-off run of this design), against 20.

Loop margins on the extracted core
----------------------------------

Every loop of the macro keeps 55 degrees or more at the five corners on the
extracted core. benches/loop.py opens each break pair of siaq_body with a
double-injection probe and reads the least margin over u = -20, 0 and 20 uA at
each squarer. The translinear loop is the tightest, 58.2 degrees at ff_hot in
the whole sign-off run of this design, from which every figure below comes.
Its margin is least at u = -20 uA, where M4 carries most of the current and
the loop's second path, from X through G2, M4, the Ib fold and IN back to
LOOP, is strongest. The fold's gate load sets a pole of that path, which is
why Nq and Nqc are short.

.. list-table:: Phase margin in degrees (loop bench, extracted core, G = 6, OS = 34)
   :header-rows: 1

   * - Corner
     - Input
     - Translinear
     - Boosters
     - Servo
     - Replica
   * - tt
     - 63.7
     - 59.5
     - 87.5
     - 72.4
     - 61.1
   * - ss_cold
     - 62.6
     - 61.8
     - 88.0
     - 82.4
     - 64.8
   * - ss_hot
     - 66.0
     - 61.3
     - 88.0
     - 64.3
     - 63.2
   * - ff_cold
     - 62.0
     - 58.7
     - 87.2
     - 78.0
     - 60.0
   * - ff_hot
     - 64.9
     - 58.2
     - 87.4
     - 65.5
     - 58.8

Crossing runs
-------------

``make crossings`` runs each block's shortest bench at the four crossings of
benches/crossings.toml that the sign-off corners leave out: ss at -40 C and
1.98 V, ff at 125 C and 1.62 V, and the MIM capacitors and poly resistors at
the end opposite the transistors (ss at 125 C and 1.62 V with low passives, ff
at -40 C and 1.98 V with high passives). It also runs the bandwidth bench at
every other crossing of supply and temperature with tt, ss and ff. Every
figure below comes from one run of ``make crossings`` on the tree of
75d90e1, with siaq_core extracted inside the schematics of the other blocks,
while a whole sign-off run shared the machine.

.. list-table:: Crossing runs (make crossings, extracted core, G = 6, OS = 34)
   :header-rows: 1

   * - Bench, figure
     - ss -40 C 1.98 V
     - ff 125 C 1.62 V
     - ss 125 C, low passives
     - ff -40 C, high passives
   * - error_held, error (%FS, at most 5)
     - 6.58
     - 6.76
     - 5.72
     - 6.00
   * - error_held, gain held (%, at most 2.15)
     - 5.47
     - 5.09
     - 5.25
     - 4.90
   * - error_held, shape (%FS, at most 0.5)
     - 0.29
     - 0.42
     - 0.31
     - 0.57
   * - zin (ohm, at most 250)
     - 102.6
     - 182.5
     - 198.8
     - 99.8
   * - zout (Mohm, at least 20)
     - 28.3
     - 138.7
     - 152.7
     - 159.7
   * - bw (MHz, at least 10)
     - 16.46
     - 12.21
     - 12.49
     - 16.04
   * - loop, translinear (deg, at least 55)
     - 63.1
     - 57.1
     - 55.4
     - 64.5
   * - loop, least other loop (deg)
     - 63.3 (input)
     - 59.3 (replica)
     - 58.8 (replica)
     - 64.3 (replica)
   * - dac_step, offset step (nA, 45 to 55)
     - 52.3
     - 54.0
     - 51.2
     - 55.1
   * - dac_step, gain steps (%, 0.8 to 1.2)
     - 0.98 to 1.11
     - 0.99 to 1.19
     - 0.98 to 1.11
     - 0.99 to 1.16
   * - headroom (mV, at least 50)
     - 82.4
     - 58.5
     - 51.8
     - 71.7
   * - startup (us, at most 10)
     - no value
     - no value
     - no value
     - 8.03

.. list-table:: Bandwidth at the supply and temperature crossings (make crossings, extracted core)
   :header-rows: 1

   * - Process
     - -40 C 1.62 V
     - -40 C 1.98 V
     - 125 C 1.62 V
     - 125 C 1.98 V
   * - tt
     - 17.22
     - 17.88
     - 11.31
     - 11.85
   * - ss
     - 15.90 (ss_cold)
     - 16.46
     - 10.43 (ss_hot)
     - 10.89
   * - ff
     - 18.69
     - 19.50 (ff_cold)
     - 12.21
     - 12.83 (ff_hot)

The bandwidth, in MHz and least over iy, is met at every crossing and is
least at ss_hot, which the sign-off run gives. The translinear loop keeps 55.4
degrees at ss, 125 C with the MIM capacitors low, the least of the crossings,
where its crossover is highest for the loop node's plate capacitance. The
offset step is 55.1 nA at ff, -40 C with the poly resistors high, 0.09 nA
over its limit at the trim condition, a row that the sign-off corners meet,
and the shape is 0.57 %FS there, as at ff_cold. Both are listed in
signoff/pending. The error, gain and start-up misses are those of the
sign-off corners, somewhat larger at the supply crossings.

Behavioural model
-----------------

model/siaq.va describes the macro at its nominal codes for system runs and
for records that the transistors cannot afford, such as the 120 ms
power-factor record. Its equations and the way each parameter is fitted are
given in the README and the datasheet. The form follows the circuit. The
quarter-square output of four squarers whose law has a small quartic part is
k [(x + y)^4 - (x - y)^4], which is 8k (x^3 y + x y^3), so the error that the
shape leaves is a product of one input's cube and the other input, not a sum
of separate cubics. We therefore bend each input by its own cubic ahead of the
product (kx2, kx3, ky2, ky3) and keep a separate cubic of each input at the
output (ex, ey) for feedthrough and even terms. The pins need more than a
resistance. The splitter's diode moves 8 mV off its small-signal line at
-10 uA, and the 1 Mohm source returns that as 8 nA, so each pin carries a
cubic curvature of its own (px, py).

benches/model.py fits the model at every corner on the extracted core and
compares it with the transistors' grid. The figures below come from the five
runs of ``make datasheet`` on commit 75d90e1 (model bench, siaq_core
extracted, the other blocks on the schematic, G = 6 and OS = 34). The pole is
fitted where the transistors are slowest over iy, at iy = +10 uA at every
corner.

.. list-table:: Model fit at each corner
   :header-rows: 1

   * - Corner
     - agree_pct (%FS)
     - Fit residual (%FS)
     - gain
     - kx3 = ky3
     - rinx (ohm)
     - Pole (MHz)
   * - tt
     - 0.026
     - 0.023
     - 1.0075
     - -0.0023
     - 3019
     - 15.5
   * - ss_cold
     - 0.020
     - 0.013
     - 0.9777
     - -0.0032
     - 2697
     - 16.6
   * - ss_hot
     - 0.057
     - 0.020
     - 1.0506
     - 0.0009
     - 3666
     - 10.8
   * - ff_cold
     - 0.061
     - 0.062
     - 0.9652
     - -0.0044
     - 2592
     - 21.8
   * - ff_hot
     - 0.059
     - 0.038
     - 1.0450
     - -0.0001
     - 3558
     - 13.9

The gain term carries the gain drift of the corners (-4.2 to +4.3 % from its
tt value), and the model reproduces the transistors' error at each corner
within 0.07 %FS. The x and y parameters agree to five digits because the
macro is symmetric in its inputs. Swapping ix and iy swaps squarers 3 and 4,
which are drawn alike. The power-factor record at tt gives a THD of 0.261,
0.059 and 0.022 % at iy = 2, 5 and 8 uA (model bench of ``make datasheet``
on commit 75d90e1). Most of it comes from the parts of IOUT that stay
constant over a step (the offset, iy's own error term, and the current that
IX loses into its source's 1 Mohm, times iy), which become a square wave once
unfolded with the line's polarity. The largest of them is the offset that the
trim leaves, -6.6 nA at tt with OS = 34 in the model's fit (the offset step
is 50 nA), so the
THD falls as iy, and with it the fundamental, grows.

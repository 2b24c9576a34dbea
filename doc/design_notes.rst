SIAQ design notes
=================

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
1.63 V, which is more than the supply. The output mirror and the bias use the
pfet_01v8_lvt instead, which needs 0.92 V at the same point and leaves 0.70 V.

The low pfet_01v8_lvt threshold has its own cost at ff and 125 C. With VSG = 0
the device still conducts 0.045 uA/um at L = 0.5 um and 0.006 uA/um at
L = 1 um, so a W = 4 um switch that is meant to be off leaks 180 nA and 24 nA
respectively. Against a 10 uA full scale these are not negligible. At
L = 2 um the leakage drops to 0.002 uA/um (9 nA for W = 4 um), so pfet_01v8_lvt
devices that must turn off should be 2 um long or longer.

Law coefficient over inversion level
------------------------------------

The gain of SIAQ is the curvature of the squarer's law, so we measured it on
a matched loop alone before sizing the squarer. ``make law`` runs
``benches/squarer_law.py``, which writes one plain ngspice deck per corner with
nine loops side by side. Each loop has five identical nfet_01v8_lvt devices at
L = 3 um, ideal 12.5 uA sources into M1 and M2, the ground-side node held at
0.25 V, the drains held near their levels in the squarer (0.9 V, 0.6 V and
0.9 V), and Ia - Ib = u closed by an ideal high-gain sink at X. The width sets
the overdrive at IB, from 0.11 to 0.51 V at tt. For each level and corner the
bench prints I0/IB at u = 0, the coefficient

    c = (O(+u) + O(-u) - 2 O(0)) O(0) / u^2

at u = 10 and 20 uA (0.125 for the square law), and the shape, which is the
largest residual of the multiplier grid that four such squarers would give
after a bilinear fit, in %FS.

.. list-table:: Law coefficient of the matched loop, nfet_01v8_lvt L = 3 um, IB = 12.5 uA (``make law``)
   :header-rows: 1

   * - W (um)
     - Vov at IB (V)
     - Corner
     - I0/IB
     - c at 10 uA
     - c at 20 uA
     - c at 20 uA against tt
     - Shape (%FS)
   * - 1.20
     - 0.511
     - tt
     - 0.9270
     - 0.0668
     - 0.0792
     - +0.0%
     - 5.185
   * - 1.20
     - 0.431
     - ss_cold
     - 0.9550
     - 0.0820
     - 0.0901
     - +13.7%
     - 3.033
   * - 1.20
     - 0.660
     - ss_hot
     - 0.8465
     - 0.0561
     - 0.0816
     - +3.1%
     - 14.813
   * - 1.20
     - 0.407
     - ff_cold
     - 0.9620
     - 0.0902
     - 0.0070
     - -91.2%
     - 66.833
   * - 1.20
     - 0.624
     - ff_hot
     - 0.8665
     - 0.0591
     - 0.0782
     - -1.2%
     - 10.316
   * - 1.5
     - 0.447
     - tt
     - 0.9504
     - 0.0770
     - 0.0869
     - +0.0%
     - 3.798
   * - 1.5
     - 0.374
     - ss_cold
     - 0.9667
     - 0.0981
     - 0.1015
     - +16.8%
     - 1.393
   * - 1.5
     - 0.578
     - ss_hot
     - 0.8897
     - 0.0597
     - 0.0753
     - -13.4%
     - 30.171
   * - 1.5
     - 0.357
     - ff_cold
     - 0.9709
     - 0.1041
     - 0.1063
     - +22.2%
     - 0.939
   * - 1.5
     - 0.552
     - ff_hot
     - 0.9036
     - 0.0622
     - 0.0762
     - -12.3%
     - 6.604
   * - 2.25
     - 0.354
     - tt
     - 0.9726
     - 0.1017
     - 0.1049
     - +0.0%
     - 1.299
   * - 2.25
     - 0.293
     - ss_cold
     - 0.9760
     - 0.1166
     - 0.1173
     - +11.8%
     - 0.315
   * - 2.25
     - 0.458
     - ss_hot
     - 0.9443
     - 0.0692
     - 0.0810
     - -22.7%
     - 4.750
   * - 2.25
     - 0.283
     - ff_cold
     - 0.9785
     - 0.1190
     - 0.1196
     - +14.0%
     - 0.265
   * - 2.25
     - 0.444
     - ff_hot
     - 0.9509
     - 0.0725
     - 0.0836
     - -20.3%
     - 4.374
   * - 3.0
     - 0.301
     - tt
     - 0.9792
     - 0.1146
     - 0.1158
     - +0.0%
     - 0.517
   * - 3.0
     - 0.247
     - ss_cold
     - 0.9788
     - 0.1226
     - 0.1236
     - +6.8%
     - 0.363
   * - 3.0
     - 0.391
     - ss_hot
     - 0.9657
     - 0.0833
     - 0.0915
     - -20.9%
     - 3.165
   * - 3.0
     - 0.241
     - ff_cold
     - 0.9812
     - 0.1242
     - 0.1251
     - +8.1%
     - 0.321
   * - 3.0
     - 0.381
     - ff_hot
     - 0.9695
     - 0.0867
     - 0.0941
     - -18.7%
     - 2.851
   * - 4.5
     - 0.241
     - tt
     - 0.9848
     - 0.1255
     - 0.1266
     - +0.0%
     - 0.392
   * - 4.5
     - 0.194
     - ss_cold
     - 0.9814
     - 0.1296
     - 0.1305
     - +3.1%
     - 0.317
   * - 4.5
     - 0.316
     - ss_hot
     - 0.9823
     - 0.1072
     - 0.1102
     - -12.9%
     - 1.243
   * - 4.5
     - 0.191
     - ff_cold
     - 0.9840
     - 0.1310
     - 0.1317
     - +4.0%
     - 0.253
   * - 4.5
     - 0.310
     - ff_hot
     - 0.9846
     - 0.1093
     - 0.1121
     - -11.5%
     - 1.128
   * - 6.0
     - 0.206
     - tt
     - 0.9868
     - 0.1309
     - 0.1318
     - +0.0%
     - 0.301
   * - 6.0
     - 0.165
     - ss_cold
     - 0.9830
     - 0.1351
     - 0.1355
     - +2.8%
     - 0.126
   * - 6.0
     - 0.271
     - ss_hot
     - 0.9864
     - 0.1180
     - 0.1204
     - -8.7%
     - 0.875
   * - 6.0
     - 0.163
     - ff_cold
     - 0.9856
     - 0.1363
     - 0.1365
     - +3.6%
     - 0.061
   * - 6.0
     - 0.267
     - ff_hot
     - 0.9885
     - 0.1193
     - 0.1216
     - -7.8%
     - 0.836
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
   * - 12.0
     - 0.138
     - tt
     - 0.9897
     - 0.1474
     - 0.1461
     - +0.0%
     - 0.515
   * - 12.0
     - 0.109
     - ss_cold
     - 0.9845
     - 0.1520
     - 0.1499
     - +2.6%
     - 0.788
   * - 12.0
     - 0.186
     - ss_hot
     - 0.9912
     - 0.1391
     - 0.1393
     - -4.6%
     - 0.043
   * - 12.0
     - 0.108
     - ff_cold
     - 0.9876
     - 0.1529
     - 0.1507
     - +3.1%
     - 0.836
   * - 12.0
     - 0.184
     - ff_hot
     - 0.9936
     - 0.1401
     - 0.1402
     - -4.1%
     - 0.019
   * - 18.0
     - 0.106
     - tt
     - 0.9911
     - 0.1592
     - 0.1558
     - +0.0%
     - 1.263
   * - 18.0
     - 0.083
     - ss_cold
     - 0.9849
     - 0.1640
     - 0.1597
     - +2.5%
     - 1.586
   * - 18.0
     - 0.148
     - ss_hot
     - 0.9934
     - 0.1536
     - 0.1513
     - -2.9%
     - 0.864
   * - 18.0
     - 0.082
     - ff_cold
     - 0.9885
     - 0.1647
     - 0.1603
     - +2.9%
     - 1.614
   * - 18.0
     - 0.146
     - ff_hot
     - 0.9960
     - 0.1545
     - 0.1520
     - -2.4%
     - 0.915

No level holds c within 1.5 % of its typical value at every corner. Strong
inversion (0.3 V and more) loses 19 to 23 % at 125 C to mobility degradation,
and the weakest level still moves by -2.9 to +2.9 %, while its shape, at 0.9
to 1.6 %FS, is three times the budget. The level with the flattest shape is
W = 9.75 um (0.16 V at tt), where the shape stays within 0.50 %FS and c moves
by -5.8 to +3.3 %. The squarer is sized there, and the drift of c has to be
taken out by the gain servo of the plan. The servo is not built yet, so with
the codes held from typical the gain follows c over the corners (see the
results below).

The macro as built
------------------

SIAQ forms IOUT = 2.5 [(O1 + O2) - (O3 + O4)], where each squarer output O_k
is one branch of a translinear pair driven by u_k = +-(ix + iy) or
+-(ix - iy). The figures in this section come from schematic runs at tt,
1.8 V and 27 C (``signoff sim signoff/siaq.toml BENCH --corner tt`` and
``make demo``), with the kit's junction areas and estimated wire loads.

Squarer
~~~~~~~

Each squarer has two loops. The input loop is a regulated cascode: the
common-source amplifier Ma senses the input node IN and drives the gate of the
cascode Mcg, whose source is IN and whose drain is the loop node LOOP. IN sits
at the VGS of Ma (about 0.645 V at tt), the same density as the splitter
diodes, so the splitter's copies see the diode VDS.

The translinear loop is an alternating loop of five identical nfet_01v8_lvt
devices (W = 9.75 um, L = 3 um), VGS1 + VGS2 = VGS3 + VGS4. M1 and M4 share the
ground-side node S0, and M2 and M3 share X, so each side of the loop sees the
same body effect. IB (12.5 uA) flows into the diodes M1 and M2, so at u = 0
both Ia (M3) and Ib (M4) equal IB whatever the device law is. S0 is held near
0.25 V by a flipped voltage follower, which gives X room for its sink. The
follower's gate FV comes from one self-cascode in the gain servo (Mrt over the
triode device Mrb), shared by the four squarers and the replica, so S0 moves
with the VDsat that the sink needs.

Ia - Ib = u is closed at LOOP without a pfet in the signal path. IF brings a
33 uA source from the bias array, M4 takes Ib from it, and the nfet_01v8
mirror Nq/Nqc sinks the rest, 33 uA - Ib, from IN. That sink is also the
cascode's standing current (8 to 31 uA), so IN needs no separate sink. A
second 33 uA source from the bias array feeds LOOP, which gives

    ISP = (I_F - Ib - u) + Ia, so Ia - Ib = u when ISP = I_F.

LOOP drives the loop sink Ms through the source follower Msf. The follower's
VGS lifts LOOP far enough above IN for Mcg at every corner, while Ms, a wide
lvt device in weak inversion, needs little VDsat at X. The output copy M3o
shares gate and source with M3 and sinks O = Ia = IB + u/2 + u^2/(16 IB) from
OUT. Taking O from M3 and not from M4 matters: M4's drain (IF) moves by 0.28 V
over the input range, while LOOP moves by about 60 mV, so a copy of M4 read
its own drain-voltage error as curvature (see the failures below).

Every IB copy is five pfet_01v8 15/4 units under a cascode, on the gate PB
that the gain servo sets. The cascode gate VCB comes from the gain DAC, a
narrow pfet diode at 1 uA that tracks the units' VSG plus about 0.1 V. LOOP
carries 7.5 pF (five MIM squares), the translinear loop's dominant pole.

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

The two 33 uA sources must match, since their difference adds to u. The one at
LOOP is uncascoded on purpose, and at L = 2 (29.15/2 against the fold's 66/4
units), because at L = 4 the servo's IB of 14 uA turned the loop gain round at
u = -20 uA. The drain conductance of M3 couples LOOP to X,
and at u = -20 uA, where Ib and gm4 are large, that coupling gives LOOP a
negative output conductance. The loop then still settles, but its loop gain
changes sign below 100 kHz and the phase margin can not be read. The
uncascoded source outweighs it and saturates with LOOP at 1.2 V and 1.62 V.

Squarer results before the servo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below were made before the gain servo, the reworked splitter and
the new output mirror were added, and are kept for the comparison. Every figure
below is from the schematic (kit junction areas, no wire loads in
the core), at the nominal codes G = 7 and OS = 0 written by ``make trim``. The
macro figures come from ``signoff sim signoff/siaq.toml BENCH --corner CORNER``
at each of the five corners. The block figures come from a plain ngspice deck
of one squarer with ideal bench sources for IB's reference, the two 30 uA
sources and u, and with OUT held at 0.85 V (0.7 V for the saturation check).

.. list-table:: Squarer figures
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - input loop phase margin (deg), least of four, u = -20, 0, 20 uA
     - macro, loop
     - 68.8
     - 70.1
     - 70.7
     - 67.2
     - 69.1
   * - translinear loop phase margin (deg)
     - macro, loop
     - 59.2
     - 61.0
     - 63.1
     - 56.8
     - 58.7
   * - input impedance, DC to 1 MHz (ohm)
     - macro, zin
     - 107
     - 153
     - 189
     - 71
     - 124
   * - least VDS - VDsat of a squarer device (mV), four input points
     - macro, headroom
     - 90.3
     - 71.7
     - 81.4
     - 94.3
     - 62.8
   * - law coefficient c at 20 uA
     - block
     - 0.142
     - 0.142
     - 0.136
     - 0.145
     - 0.137
   * - shape of one squarer's O(u) (%FS)
     - block
     - 0.27
     - 0.35
     - 0.31
     - 0.37
     - 0.28
   * - own supply current at u = -20 and 20 uA (uA)
     - block
     - 57
     - 60
     -
     -
     - 56
   * - multiplier error with codes from tt (%FS)
     - macro, error_held
     - 0.53
     - 5.78
     - 17.3
     - 0.75
     - 9.99
   * - gain error (%)
     - macro, error_held
     - 0.50
     - 3.74
     - 6.15
     - 0.81
     - 8.48
   * - shape after a bilinear fit (%FS)
     - macro, error_held
     - 0.41
     - 1.45
     - 9.87
     - 0.38
     - 0.27
   * - bandwidth from iy (MHz)
     - macro, bw
     - 14.2
     - 14.4
     - 9.06
     - 19.0
     - 13.7
   * - start-up, settling after a 5 us supply ramp (us)
     - macro, startup
     - 0.44
     - 1.13
     - no value
     - 0.12
     - no value

The own supply current leaves out the output copy and the two 30 uA sources
of the bias array. With OUT at 0.7 V the output copy keeps 177 mV or more above
VDsat at every corner. The block's least margin, leaving out Mrb, which works
in triode by design, is 52 mV (Mcg at ff_hot and u = -20 uA). The supply
current of the macro at tt is 1.013 mA (idd), above the 0.9 mA limit. At
ss_hot and ff_hot the start-up bench gives no value, because the settled output
at 10 uA (8.3 and 9.2 uA) misses the product by more than 5 %FS, which is the
gain drift again.

As far as the block runs tell, the macro's shape at ss_cold and its error at
ss_hot come from outside the squarer. One squarer's O(u) holds its shape within
0.37 %FS at every corner, and at ss_hot the output mirror's pfet source leaves
saturation (the headroom bench names XPoc1 at -250 mV), as the first cut
already showed. The bandwidth at
ss_hot misses the 10 MHz row. Its limit is the translinear loop's crossover
(near 15 MHz at ss_hot with 6 pF at LOOP), which the phase margin holds there.

Mismatch budget of the macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lines below are Pelgrom hand calculations with the pair constants of
``make pelgrom`` (A_VT of a pair 5.0 mV um for nfet_01v8, 7.3 for
nfet_01v8_lvt, 8.3 for pfet_01v8 and 14.2 for pfet_01v8_lvt) at the gm/ID of
each device at zero input. The splitter's lines were also checked by injecting
each device's sigma into a tt run with ideal squarers, which gave 0.86 uA
against 0.78 uA by hand. No Monte Carlo of the whole budget was run, and
``make budget`` was not rerun on the merged design. The offset allowance at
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
     - Nq, Nqc, 5 um^2
     - 0.47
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
     - 4 x 2 units 12/1.65
     - 0.45
   * - complement sources and sinks
     - PH units, nfet_01v8 96/6
     - 0.24
   * - output mirror fold sources, SUMP against SUMN
     - 14 + 14 pfet_01v8 16/8
     - 0.16
   * - output mirror nfet fold and difference ratios
     - nfet_01v8 3/2 units
     - 0.25
   * - output standing current against the output source
     - pfet_01v8 40/4, 2 against 5 units
     - 0.10
   * - total (root sum of squares)
     -
     - 1.36

The offset sigma is about twice its allowance, so a slow-process sample's
offset often lies beyond the trim range. The two largest lines are devices
that carry signal and sit inside a pole that the bandwidth budget needs above
40 MHz. The splitter's pfet copies, for example, would need about four times
their area for 0.35 uA, which puts their gate net's pole near 8 MHz.

The splitter's diodes and its mirror inputs also give each input an untrimmed
offset, which shows as linear feedthrough: an error e on one input gives
e times the other input over 10 uA at IOUT. Their sum is 0.35 uA of sigma on
each input (pfet mirror input 0.20, pin diode 0.18, mirror feed 0.13, input
offsets 0.06), which is 3.5 %FS at full scale. Holding it to the yield
budget's 1.15 %FS at the worst grid point needs about 0.15 % matching on 20 uA
at the pin, which no passive sizing reaches inside the bandwidth budget. It
needs driven gate nets or a trim of each input's offset.

The servo's replica error e moves the gain by e / I_x. At a fifth of the
current its sigma is about 7.6 % of I_x: the four IB units of 60 um^2 give
5.5 %, the u_ref/2 divider and flip about 4 %, the loop's VT 2.4 % and the I_x/2
copies about 2 %. That uses most of the gain trim range of -8 to +7 %.

Gain servo
~~~~~~~~~~

The law study showed that no inversion level holds the law's coefficient
within 1.5 % over the corners, so the squarers' IB is set by a servo. A replica
loop (four nfet_01v8_lvt 9.75/15, a fifth of the squarer's current at the same
inversion level) is driven with u_ref and held so that its excess
Ia + Ib - 2 IB equals I_x. The gain is then a ratio of bias-unit currents,
IOUT = 4 k ix iy I_x / u_ref^2, and the gain DAC scales I_x.

The replica's M3 drain RLA is forced to IB + u_ref/2 + I_x/2 by an X loop like
the squarer's (a follower and a sink, 9 pF on RLA). M4's drain SVA gets
IB + I_x/2 - u_ref/2 and a 0.75 pF integrator, which settles when the excess is
I_x. SVA steers a 2 uA nfet pair against the replica's G1, and the steered
current is mirrored four times into the PB diode (four pfet_01v8 15/4 units
under VCB). The bias array sinks a fixed 6 uA floor from PB as well, so every
IB (1.25 times the diode current) stays within 7.5 to 17.5 uA. The floor keeps
the replica's excess above I_x at the bottom of the range, which removes the
state with every squarer off.

u_ref/2 (2 uA) is one 10 uA bias unit divided by five identical nfet_01v8 4/8
sinks cascoded from VCNO, so that every replica current is an exact ratio of
the bias unit. A separate 12/4 geometry drifted by 1.3 % against the unit over
the corners, because the models are binned by width. I_x/2 comes from a
25-unit cascoded pfet_01v8_lvt 4/16 diode that the gain DAC sinks
10 uA (1.08 - 0.01 G) from, with one cascoded copy into RLA and one into SVA.

The servo's break pair SVA/SVB and the replica's RLA/RLB come out of siaq_core
and are joined in siaq_top, so the loop bench reads both on the drawn wiring.
The replica loop is read with the servo opened for AC by the bench probe, since
with the servo closed its gain turns round below the servo's crossover. The
start-up bench also holds the integrator at each end of its range until 5 us.

Splitter and bias
~~~~~~~~~~~~~~~~~

The pins IX and IY are low-voltage cascoded nfet_01v8 diodes carrying 20 uA plus
the input. Every ratio in the splitter is built from identical units with a
cascode each, because the kit's models are binned by width: a 12 um feed
against a 24 um copy came out 0.6 % low, and a 40/80 pfet pair 0.95 % low. The
nfet unit is 12/1.65 at 10 uA (gm/ID about 13) under an lvt 20/1 cascode on
VCNS, the pfet unit 28/0.7 (gm/ID about 14) under an lvt 20/0.5 cascode on VCP.
A pin diode is two units, each nfet copy two units, each pfet mirror feed one
unit at half current and its copies two units. Squarer 1 takes both pfet copies
less 40 uA, squarer 2 takes 40 uA less both nfet copies, squarers 3 and 4 take
one pfet copy less one nfet copy.

The bias array copies one pfet_01v8 60/4 unit (PH) for every standing current.
VCP comes from a cascode replica at 5 uA over 50 kohm, so every cascoded PH unit
sits at VSD = 0.26 V, its VDsat plus 0.10 to 0.13 V over the corners. VCNS, the
nfet cascode bias of the splitter and of the complement sink, comes from a
self-biased replica (an lvt 10/1 diode over an nfet_01v8 1/1 on the same gate),
so the bottom devices sit 0.09 to 0.13 V above VDsat. A resistor replica there
left the splitter's copies 59 mV above VDsat at ff_hot. The output mirror keeps
its own level VCPO (0.35 V), which its shape depends on. The complement sink's
reference and units are nfet_01v8 96/6 (576 um^2). VCP and VCNS are decoupled by
2 pF each, because the splitter's signal currents couple into them through the
cascode gates.

The IX and IY pins sit at these levels over the input range (schematic, the
error_held grid of the splitter's own run):

.. list-table:: Input pin level V_IN
   :header-rows: 1

   * - Corner
     - At zero input (V)
     - Over -10 to 10 uA (V)
   * - tt
     - 0.655
     - 0.615 to 0.682
   * - ss_cold
     - 0.707
     - 0.671 to 0.731
   * - ss_hot
     - 0.620
     - 0.571 to 0.654
   * - ff_cold
     - 0.678
     - 0.644 to 0.701
   * - ff_hot
     - 0.591
     - 0.544 to 0.624

Output mirror and trim
~~~~~~~~~~~~~~~~~~~~~~

The output mirror folds the pair sums into nfet_01v8 ratios, so no ratio that
carries a pair sum sits on pfet_01v8_lvt. Fourteen pfet_01v8 16/8 units of about
2.8 uA (39 uA a side), under one lvt 60/0.5 cascode on VCPO a group, feed SUMP
and SUMN. A common-gate lvt 80/0.5 device on each sum node passes the excess
on. SUMN's excess goes into an nfet_01v8 3/2 diode of two units, whose 1:1 copy
subtracts it at the difference node DIF, where SUMP's excess arrives. The
difference feeds a two-unit nfet_01v8 3/2 diode, and five units sink 2.5 times
its current from IOUT. The standing current comes from weak-inversion
pfet_01v8 40/4 units, two into SUMP and five at IOUT, under lvt cascodes biased
from a strongly inverted lvt diode. The fold's sources carry no signal, so
their mismatch is offset only.

Three boosters hold the output cascodes: two matched common-source stages on
the nfet cascodes of the diode and the output (BOA/BOB, BDA/BDB), and a
follower, nfet pair and pfet mirror stage (BPA/BPB) that holds the output
source's drain at the standing source's drain. Each has a 10 x 10 um MIM
capacitor, without which the diode's loop had -17 degrees of phase margin.

The offset DAC copies one nfet unit of the mirror's reference (about 0.3 uA,
into the DAC's IREF) into 14 self-cascoded pfet_01v8 units of about 21 nA each
(1/16 under a 4/1 top). Every bit is made of these identical units, lvt pfet
switches steer them into SUMN, or into SUMP when OS5 = 1, and the mirror's gain
of 2.5 makes the 50 nA step at IOUT. The codes are decoded by transistor-level
inverters inside the DAC.

Loop margins on the extracted core
----------------------------------

Every loop of the macro keeps 55 degrees or more at the five corners on the
extracted core. benches/loop.py opens each break pair of siaq_body with a
double-injection probe and reads the least margin over u = -20, 0 and 20 uA
at each squarer. The translinear loop is the tightest, 56.8 degrees at
ff_hot. Every figure below comes from the whole sign-off run of the CI job on
commit 2bd6c0b, the first whole run in which the loop bench reached every
corner.

.. list-table:: Phase margin in degrees (loop bench, extracted core, G = 6, OS = 33)
   :header-rows: 1

   * - Corner
     - Input
     - Translinear
     - Boosters
     - Servo
     - Replica
     - Run
   * - tt
     - 63.8
     - 58.0
     - 85.9
     - 69.9
     - 60.8
     - whole run
   * - ss_cold
     - 62.5
     - 60.1
     - 86.5
     - 81.4
     - 64.4
     - whole run
   * - ss_hot
     - 65.9
     - 60.1
     - 86.7
     - 62.5
     - 62.9
     - whole run
   * - ff_cold
     - 62.2
     - 57.0
     - 85.4
     - 74.7
     - 59.7
     - whole run
   * - ff_hot
     - 64.9
     - 56.8
     - 85.7
     - 63.4
     - 58.6
     - whole run

Supply current
--------------

The macro's own supply current at tt, 1.8 V, 27 C and ix = iy = 10 uA is
950.9 uA (``make supply``, schematic, codes G = 4, OS = 33, on the design of
this section's last attempt). The script reads every path that leaves VDD from
the operating point and checks that the paths add up to the supply's own
current. By block, the bias array takes 417.4 uA, the four squarers 219.9, the
splitter 149.5, the output mirror 105.8, the servo 52.9, the gain DAC 4.4 and
the offset DAC 1.0.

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
     - 109.1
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
     - 92.4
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
     - servo's I_x diode
     - 10.2
   * - xbias.xpna
     - complement sink reference, one unit
     - 10.0
   * - xbias.xpu, xpg
     - u_ref and gain DAC references
     - 20.0
   * - 41 smaller paths
     - servo, gain DAC, offset DAC, boosters and bias replicas, each under 6 uA
     - 66.0

The row holds 0.9 mA at typical. The idd bench read 0.995 mA there on the
extracted core in the CI run of f6050e2, before the reference cuts below. The
servo, its references and the 33 uA fold and loop-node sources added about
110 uA to the design that met the row. The fold and loop-node sources must
leave the input cascode about 5 uA at u = +20 uA, where Ia = u/2 +
sqrt(u^2/4 + IB^2), and the servo sets IB near 13.6 uA at tt, so they can
not come down at typical even if they followed IB.

The attempts at the row below were each run with ``signoff sim
signoff/siaq.toml idd --corner tt --schematic`` unless another run is named.

1. One unit each in the PBIAS, PH and complement-sink references, at the
   old unit sizes, so every copy keeps its current density and the operating
   point does not move. A PBIAS at half the current from a 2/2 copy of the
   IBIAS diode had come out 6 % under half a unit and moved every load fed
   from PBIAS, so the units keep their 4/2 and 16/2 sizes. PBIAS gets a
   20 x 20 um MIM capacitor to VDD, because half the gm now holds it.
   0.951 mA at tt (0.946 to 0.978 mA over the five corners), error_typical
   unchanged on the extracted core (make trim). On the merged design of this
   section the extracted core reads 0.964 mA at tt (signoff sim idd). The complement's sigma at
   squarer 1 rises from 0.38 to 0.53 %, which adds about 0.01 uA to the
   offset sigma at IOUT (a Pelgrom estimate, not a Monte Carlo run). Kept.
2. As 1, with the input amplifier loads XMpa at 8/2 (5 uA). 0.925 mA, but
   the squarer input level IN fell from 0.647 to 0.583 V and error_typical
   rose from 0.37 to 0.85 %FS on the extracted core (make trim). The
   uncascoded fold copy XNqc has its drain at IN, which would explain it
   (not checked). At 4/2 zin at ss_hot rose to 274 ohm, over its 250 ohm
   limit. Not kept.
3. As 1, with the loop-sink followers' bias diode at half its current
   (XPsb 2/2, XNsb 4/1, and the followers' sinks XNsf at 24/1 to keep their
   8 uA). 0.929 mA with XMpa also at 8/2. The follower branches drew 46.5
   against 48.1 uA, a saving of only 1.6 uA, because the followers' own
   current did not come down. Not kept.

The row stays open at 0.951 mA on the schematic. What is left needs the
input level held by other means than XMpa's current (a cascoded fold copy),
or a lower IB, which moves the servo's set point and the output mirror's
ratio.

Design failures and their fixes
-------------------------------

Each figure below comes from a schematic run of the bench it names, made with
``signoff sim signoff/siaq.toml BENCH --corner CORNER`` or ``make demo``.

Translinear loop with Ib into X
    The first loop closed Ia - Ib = u at X itself, with M4's drain on X. X sits
    at VGS1 - VGS3, a few tens of millivolts, so M4 was always at the edge of
    triode. Fix: M4's current is mirrored to LOOP by a pfet_01v8_lvt mirror and
    the loop is closed there, through Ms.

Squarer polarity
    With Ia mirrored to LOOP and M4 on LOOP, the feedback through Ms was
    positive. Fix: mirror Ib instead and let M3 pull from LOOP.

Bias sources 2 % above the sinks
    The pfet bias reference was fed by nfet units whose drains sat 0.23 V above
    the IBIAS diode, and the pfet copies sat at higher VSD than their diode.
    The squarer inputs carried 0.7 uA of offset difference, which showed as
    1.2 % of linear feedthrough. Fix: all pfet outputs are cascoded from a
    cascoded diode, and all nfet sinks copy a second nfet diode fed by a pfet
    unit, so every bias current is the same pfet unit current.

Input level against the bench source
    An early bench returned the 1 Mohm sources to 0.60 V while the pins sat at
    0.65 V. The 50 nA that this put on each input showed as 0.5 % of linear
    feedthrough per input, which looked like a circuit fault. Fix: V_SRC is the
    typical pin level, 0.650 V (siaq/testbench.py and benches/gen_decks.py).

M2 in weak inversion
    A wide M2 gives X more room, but in weak inversion its body effect no
    longer cancels that of M3 as X moves, and the pair sum picked up a quartic
    term of 27 nA. Fix: M2 is W/L = 10 at 5 uA, near threshold rather than below.

Output impedance, three attempts
    The output impedance is specified at 20 Mohm from 0.5 to 1.2 V at every
    corner. Each attempt below was run with ``signoff sim signoff/siaq.toml zout``
    on the schematic.

    1. A mirror of gain 2.5 carrying the pair sums (62 uA a side) through lvt
       low-voltage cascodes at L = 0.5 gave 1.4 Mohm at tt. Cascodes at L = 1
       squeezed the mirror devices and made the typical error worse.
    2. Taking the difference first cut the output currents to 10 to 45 uA. With
       short pfet units the output reached 6 Mohm at tt and 0.85 V, but the
       pfet mirror devices left saturation at 1.2 V.
    3. Gain-boosted nfet cascodes and long, weakly inverted pfet units gave 48 to
       60 Mohm at 0.5 and 0.85 V at tt, but 3.4 Mohm at 1.2 V at tt and 0.16 Mohm
       at ss_hot. At 1.2 V and 1.62 V only 0.42 V is left for the pfet source, and
       the pfet_01v8_lvt needs about 0.22 V of VDsat per device there.

    The row stays open. The pfet source needs a gain-boost stage of its own, which
    a single common-source stage can not give here because the pfet_01v8_lvt
    threshold spans 0.2 to 0.7 V over the corners.

Translinear loop phase margin
    With 0.5 pF at LOOP the translinear loop had 48 degrees at tt. Fix: 1 pF
    (22 x 22 um MIM), 73 degrees at tt and 65 degrees at ff_cold.

Translinear loop at 125 C
    At ff_hot and u = -20 uA the current in M3 fell to 3 uA, X rose to 0.51 V
    and M3 had only its VDsat between X and LOOP. The loop bench found a loop
    gain of the wrong sign there. Fix: 20 uA more through Ms from a pfet source
    into X, so that LOOP sits higher when Ia is small, Ms at W = 4 um, and
    1.5 pF at LOOP (27 x 27 um MIM) to win back the phase margin the extra
    current cost. The loop bench then gives 60 degrees at ff_hot and 66 degrees
    at ss_hot, and the bandwidth at ss_hot stays near 12 MHz. The extra current
    takes the supply current at tt to 0.88 mA.

Regulated cascode in triode at slow and hot
    At ss_hot and u = -20 uA, LOOP fell to 0.05 V above IN, Mcg left
    saturation and the squarer input impedance rose to 1.5 kohm. Fix: Mcg
    twice as wide (W = 40 um) and Ms narrower (W = 3 um), which took ss_hot to
    570 ohm. A wider amplifier Ma would lower IN further and reach 195 ohm,
    but it raised the typical error to 1.55 %, so the row stays open.

Supply current counted the bench
    The first supply-current bench read the bench's own supply, which also fed
    the IBIAS source and the load bias. Fix: the macro has its own supply branch
    (vidd) in every bench.

Loop sink of regular VT
    The first matched loop drove an nfet_01v8 sink straight from LOOP. The sink
    carries 2 Ia + IB, 17 to 62 uA, and one square-law VGS could not both lift
    LOOP above IN for Mcg at 22 uA and keep its VDsat under X at 62 uA. The
    block bench at ss_hot gave -12 to 15 mV of margin on Ms at u = +20 uA and
    47 mV on Mcg at u = -20 uA. Fix: a source follower from LOOP and a wide lvt
    sink in weak inversion.

Wider input amplifier
    Widening Ma to lower IN, which would have given Mcg room, also lowered the
    splitter's output nodes, and the headroom bench put the splitter's nfet
    copies at 11 mV at tt. Fix: Ma stays at 4/2, level with the splitter diodes.

IB cascodes at slow and hot
    With the bias array's VCP (0.55 V at ss_hot) on the IB cascodes, they were
    110 to 230 mV into triode at ss_hot, where M1 and M2 sit at 1.0 to 1.1 V.
    Fix: the gain DAC makes its own cascode gate VCB from a 1/4 pfet diode at
    1 uA, and the IB units run at gm/ID = 10. The block bench then gives 71 mV
    or more on every IB device at the five corners.

Output copy on M4
    With O taken from a copy of M4 (at S0, which halves the sink current) the
    block bench gave a shape of 1.6 %FS at ss_hot and 2.0 %FS at ff_hot, against
    0.14 to 0.19 %FS for Ib itself. M4's drain, the fold node IF, moves by
    0.28 V over the input, and the copy's ratio moved by -0.6 to +1.3 %. Fix:
    O is taken from M3, whose drain LOOP moves by 60 mV, which gives 0.27 to
    0.36 %FS at every corner.

Translinear loop with the lvt sink
    The weakly inverted sink raised the loop's transconductance about fourfold,
    and with 1.5 pF at LOOP the loop bench gave -31 degrees at tt (crossover
    45 MHz). Loop devices at L = 4 put a pole near 25 MHz at X when Ia is
    4.6 uA, and 4 pF at LOOP still left 12 degrees. Fix: loop devices at L = 3,
    the follower at 8 uA and 6 pF at LOOP (four 27.5 um MIM squares), which give
    55 degrees or more at every corner (results below).

Loop gain sign at full negative input
    At u = -20 uA the loop bench stopped with a loop gain of the wrong sign
    below 100 kHz, although a transient step settled cleanly. With the follower
    gate held, M3's drain conductance moves X, and through M2 and M4 it moves
    Ib by gm4/gm3 times more, which gives LOOP a negative output conductance
    once the cascoded source at LOOP no longer outweighs it. Cascoding M3 and its
    copy from G1 left M3 in triode and did not change the sign. A 2.8 uA leak
    pfet at LOOP fixed the sign but added 22 % of current mismatch. Fix: the
    30 uA source at LOOP is left uncascoded in the bias array. That also keeps it
    saturated at ss_cold, where the follower lifts LOOP to 1.2 V.

Gain DAC cascode stack at slow and cold
    With the IB units moved to gm/ID = 10, the headroom bench at ss_cold named
    the gain DAC's FLIP_CASCODE, 22 mV into triode above its cascode stack.
    Fix: the flip pfets are 16/8 instead of 4/8, in weak inversion. The bench
    then names FIXED_CASCODE, 6 mV short at ss_cold, where PB is too low for it.

Gain drift without the servo
    With the codes held from typical, the gain follows the law coefficient over
    the corners, about +4 % at ss_cold and -6 to -9 % at 125 C. This is what the
    law study predicts, and the gain servo of the plan is what removes it.

Servo's u_ref from a separate geometry
    u_ref/2 first came from 12/4 pfets beside the 60/4 bias units. They drifted
    by 1.3 % against the unit over the corners, which moved the gain by -4.0 and
    +4.9 % at ss_cold and ff_hot. Fix: one bias unit divided by five identical
    nfet sinks. An uncascoded pfet flip of u_ref/2 then read 1.75 % low at
    ss_cold, about 3 % of gain, so the flip is cascoded from VCB.

Translinear loop turned round with the servo's IB
    With the servo, IB rose to about 14 uA at some corners, and at u = -20 uA
    the loop gain changed sign again. Fix: the loop-node sources at L = 2, whose
    lower output resistance outweighs M3's coupling, matched in width to the
    fold units at tt. Then 55.9 degrees at tt and 54.3 at ff_cold, and a fifth
    loop-node capacitor (7.5 pF) gave 60.8 at ff_cold.

Replica loop read with the wrong sign
    With the servo closed, the replica loop's gain turns round below the servo's
    crossover, a nested-loop effect. Fix: the loop bench opens the servo for AC
    while it reads the replica loop.

Slow start-up from the top of the servo's range
    With a larger integrator the servo took 12.3 us at tt, because the
    integrator gets only about 0.2 uA near the top of its range. Fix: 0.75 pF,
    which gives 4.8 us and 64.5 degrees at ff_hot.

Input impedance at slow and cold with the servo
    The servo lifts IB to 14.4 uA at ss_cold, which left the input cascode
    short of current, and zin read 248 ohm. Fix: the fold and loop-node sources
    at 1.1 units (33 uA), 135 ohm.

Splitter ratios from unequal widths
    The first reworked splitter used 12 um feeds against 24 um copies and a
    40/80 pfet pair, which came out 0.6 and 0.95 % low because the models are
    binned by width. The pfet path read about 1.5 % low. Fix: every ratio made of
    whole units, each with its own cascode. The input errors fell to about 100 nA.

Splitter cascode bias from a resistor
    A resistor replica for the splitter's nfet cascodes left the copies 59 mV
    above VDsat at ff_hot. Fix: a self-biased replica of an lvt diode over an
    nfet_01v8 on the same gate, 89 mV there.

Core shape with the lower cascode bias
    Moving VCP down to VDsat plus 0.1 V also moved the output mirror's cascodes,
    and the typical error rose to 1.02 %FS with a bilinear residual of 0.67 %FS.
    Fix: the core takes the old level VCPO, 0.32 and 0.41 %FS.

Output source at its knee
    The first weak-inversion output source gave 3.6 Mohm at tt, because the
    output units sat at VSD = 0.16 V. Longer cascodes lowered the drain swing
    eight times but not the impedance. Fix: a booster on the pfet cascode, 364
    Mohm at tt and 213 Mohm or more at every corner.

Output boosters unstable
    The diode booster had -17 degrees of phase margin and the output booster 38.
    Fix: a 10 x 10 um MIM capacitor on each, about 85 degrees.

Output mirror and offset DAC headroom
    The DAC's bit cascodes on VCP were 55 mV into triode, the output and
    difference nfets 30 mV, the fold cascode 4 mV. Fix: self-cascoded DAC units,
    3/2 nfet units, the fold cascode widened to 60 um and the common gates to
    80 um.

Fold short of current at the top gain code
    With 13 fold units the output mirror drew 98 uA, but the SUMN fold starved at
    gain code 15 and the top gain step read 1.28 % at tt and 1.38 % at ff_hot.
    Fix: 14 units, 1.18 % at ff_hot, 106.8 uA.

Gain code reversed by the servo
    With the servo the gain goes with I_x, so the gain DAC, which had raised IB
    with the code, now raised the gain with it, and gain_step_low read -1.22 to
    -1.14 % at the three trim corners. Fix: the DAC steers a bit into I_x while
    the bit is low, I_x = 10 uA (1.08 - 0.01 G), and the nominal gain code moves
    from 10 to 6 (``make trim`` on the extracted core).

Bench run time on the extracted core
    The loop bench passed signoff's 30-minute limit at every corner, and a
    mismatch sample took about 13 minutes. Every cold start of the operating
    point fails ngspice's first Newton pass on this circuit and falls back on
    gmin stepping, about 2,700 iterations or 13 s on the extracted core. A cold
    start comes with every op and with the first point of every row of a nested
    dc sweep. Fix: the benches find the operating point once and read the deck
    again with it as .nodeset (``NgSpice.load_settled``), the grid is one
    serpentine dc sweep, both gain points of a trim code come from one sweep,
    and the trim search walks from the nominal codes. The decode nodes of the
    code pins get no nodeset, because a nodeset at the wrong rail after a code
    change brought the gmin stepping back. On the extracted core the loop bench
    then took 4.3 minutes at tt (signoff sim) and a mismatch sample about 2 minutes
    (settling 74 s, trim 10 s, grid 41 s, run alone). The serpentine grid gave
    the same error as the nested sweep to 1e-6 %FS at tt.

Loop bench killed for memory
    In the whole runs the loop bench exited with signal 9 at three corners,
    then at tt and ss_hot, after 15 to 30 minutes. The kernel had killed it for
    memory: it kept all 104 ac plots, each with every node of the extracted
    core, and grew past 5 GB a corner while the mismatch samples filled the
    other cores. Fix: each margin destroys its two plots, and a corner now
    peaks at 1.0 GB (signoff sim loop at tt, same margins). The whole run of
    the CI job on commit 2bd6c0b then measured every margin at every corner.

Planted fault out of reach
    The planted circuit fault widened the squarers' output copy in
    cells/siaq_squarer.spice, but the squarers are simulated from the extracted
    core, so the patched schematic never ran and the typical error row passed
    (sign-off faults check). Fix: the planted fault widens one of the splitter's
    copy units into squarer 2, a block simulated from its schematic, and the
    typical error row reads 140 %FS with it (signoff sim error_typ at tt on a
    patched copy).

Crossing runs mixed two designs
    The first crossing run was started before the gain DAC's cascode change
    and its new trim codes, which landed in cells/ while it ran, so its later
    benches saw a different design from its first ones. Fix: that run was
    stopped and its logs deleted, and the whole set was run again on the
    committed design (f6050e2). The script also called every bench with a
    missed row "did not run", because signoff sim exits 1 for a missed row. It
    now lists as not run only a bench that printed no figure line.

Crossing runs
-------------

``make crossings`` runs each block's shortest bench at the four crossings of
benches/crossings.toml that the sign-off corners leave out: ss at -40 C and
1.98 V, ff at 125 C and 1.62 V, and the MIM capacitors and poly resistors at
the end opposite the transistors (ss at 125 C and 1.62 V with low passives, ff
at -40 C and 1.98 V with high passives). Every figure below comes from one run
on commit f6050e2, with siaq_core extracted inside the schematics of the other
blocks, while the CI job shared the machine.

.. list-table:: Crossing runs (make crossings, extracted core, G = 5, OS = 33)
   :header-rows: 1

   * - Bench, figure
     - ss -40 C 1.98 V
     - ff 125 C 1.62 V
     - ss 125 C, low passives
     - ff -40 C, high passives
   * - error_held, error (%FS, at most 5)
     - 6.04
     - 7.27
     - 4.64
     - 4.46
   * - error_held, gain held (%, at most 2.15)
     - 5.01
     - 5.93
     - 3.89
     - 3.53
   * - error_held, shape (%FS, at most 0.5)
     - 0.24
     - 0.25
     - 0.15
     - 0.46
   * - zin (ohm, at most 250)
     - 92.7
     - 153.9
     - 177.9
     - 84.5
   * - zout (Mohm, at least 20)
     - 228.5
     - 174.7
     - 221.3
     - 540.2
   * - bw (MHz, at least 10)
     - 15.59
     - 12.77
     - 13.38
     - 15.64
   * - loop, translinear (deg, at least 55)
     - 61.6
     - 55.5
     - 53.9
     - 63.1
   * - loop, least other loop (deg)
     - 63.5 (input)
     - 59.0 (replica)
     - 58.5 (replica)
     - 64.0 (replica)
   * - dac_step, offset step (nA, 45 to 55)
     - 52.2
     - 54.1
     - 51.1
     - 55.2
   * - dac_step, gain steps (%, 0.8 to 1.2)
     - 0.99 to 1.12
     - 1.03 to 1.20
     - 0.98 to 1.12
     - 1.03 to 1.18
   * - headroom (mV, at least 50)
     - 48.6
     - -6.2
     - 5.8
     - 50.2
   * - startup (us, at most 10)
     - no value (9.42 uA at the 10 uA point)
     - no value (10.72 uA at the 10 uA point)
     - 7.02
     - 7.04

Two rows are missed at a crossing that the sign-off corners meet. The
translinear loop keeps 53.9 degrees at ss, 125 C with the MIM capacitors low,
because its dominant pole is the 7.5 pF at the loop node and the crossover
rises with a smaller plate capacitance. The offset step is 55.2 nA at ff,
-40 C with the poly resistors high, 0.2 nA over its limit at the trim
condition. Both stand in signoff/pending until the loop capacitor and the
offset DAC's reference are mended. The error, gain, headroom and start-up
misses are those of the sign-off corners, somewhat larger at the supply
crossings.

Recorded attempts at missed rows
--------------------------------

Each attempt names the design, the run and whether it used the schematic or
the extracted core.

Multiplication error at every corner (error_corners, at most 5 %FS)
    1. First cut, gain from the law's curvature: 24.5 %FS at ss_hot
       (schematic, sign-off run of the first cut).
    2. Matched loop at the flattest inversion level of the law study, no
       servo: 17.3 %FS at ss_hot, 9.99 at ff_hot, 5.78 at ss_cold (schematic,
       error_held at the five corners).
    3. Gain servo with a fifth-current replica, old splitter and output
       mirror: 5.02 %FS at ss_cold and 8.77 at ff_hot, gain -4.4 and +7.5 %
       (schematic, error_held).
    4. Merged design, servo, reworked splitter and output mirror, codes G = 9
       found on the schematic: 6.59 %FS at ss_cold, 5.93 at ff_cold, 5.29 at
       ff_hot, 2.35 at ss_hot, gain errors of 1.2 to 5.1 % (extracted core,
       error_held in a sign-off run stopped during the mismatch samples).
    5. The same with G = 10 found on the extracted core: 5.62 %FS at
       ss_cold, 3.34 at ss_hot, 4.74 at ff_cold and 6.37 at ff_hot, gain
       errors of 2.8 to 4.4 % (extracted core, error_held). With the gain DAC
       turned round, G = 6 gives the same I_x and the same figures to the
       second decimal, 6.38 %FS at ff_hot (whole sign-off run).

    6. Cascodes from one bias, VCX, under the squarers' M3, M3o and M4 and
       the replica's M3r and M4r, so that the output copy sees the drain
       voltage of M3 (doc/experiments/output_copy_cascodes.patch). The copy
       then matches M3 to 0.02 %, but the gain at tt rose by 12 %, beyond the
       gain DAC's range, and the gain held from typical moved by +1.55 % at
       ss_cold, -3.00 % at ss_hot, -0.46 % at ff_cold and -4.68 % at ff_hot,
       against -2.70, +1.76, -2.87 and +2.75 % without it (make gain-drift,
       schematic, with and without PATCH, both before the gain DAC change
       below, at G = 6). Not kept.

    The gain DAC's cascode change below (Headroom, attempt 1) moved the
    nominal gain code to 5. The CI run of f6050e2 then gives 0.37 %FS at tt,
    5.13 at ss_cold, 3.71 at ss_hot, 4.30 at ff_cold and 6.73 at ff_hot
    (extracted core), with the gain held within 4.74 %. After the headroom
    work (Headroom, attempt 2) and the supply cuts, make trim gives G = 4,
    0.61 %FS at tt, and error_held on the extracted core gives 3.85 %FS at
    ss_cold, 5.32 at ss_hot, 4.63 at ff_cold and 6.37 at ff_hot, with gain
    errors of -2.22, +4.69, -3.51 and +4.27 % (signoff sim at each corner,
    and the same in the CI run of 9dbada3).

    The servo removes the law's drift, but the gain still moves with ratios
    that it does not see. ``make gain-drift`` splits the gain of the present
    schematic into them, at the nominal codes.

    .. list-table:: Gain drift from tt by ratio, in percent (make gain-drift, schematic, G = 4, OS = 33)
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
         - -1.73
         - -0.55
         - -0.01
         - 3.54
         - -1.24
         - -3.36
         - -1.13
       * - ss_hot
         - 2.94
         - -0.22
         - -0.07
         - 0.41
         - -0.03
         - 2.85
         - -0.20
       * - ff_cold
         - -3.46
         - 0.23
         - 0.02
         - -0.88
         - 0.17
         - -3.01
         - 0.47
       * - ff_hot
         - 2.00
         - 0.50
         - -0.02
         - -2.66
         - 0.76
         - 3.49
         - 1.13

    The splitter and the output mirror stay within 0.6 %. Three larger terms
    partly cancel. The reference ratio moves because the bias unit drifts
    against IBIAS (9.570 uA at ss_cold, 10.249 uA at ff_hot) and the gain goes
    as one over it. The replica's settled law misses its I_x because the
    copies into its two nodes are off by a few nA against a law of about
    800 nA. Before the headroom work below, the IB copies and the u_ref
    turn-around were each about 9 nA short at ss_cold, and the two I_x / 2
    copies, whose 0.5 um cascodes held their drains lower than the diode's,
    carried 20 nA too much at ff_hot (replica term -2.88 % at ss_cold and
    +1.57 % at ff_hot). With the copies' cascodes at the diodes' density and
    the turn-around on lvt, every copy error is within 5 nA and the term
    within 1.3 %. The largest term is the tracking of the squarers' law
    against the replica's, which goes with temperature, -3.4 % cold and
    +3.5 % hot. Attempt 6 turned it round, so most of it comes from the loop
    devices' drain voltages (L = 3 in the squarers against L = 15 in the
    replica). It has to be solved next, with the squarers and the replica at
    the same drain voltages and lengths, and then the bias unit, whose drift
    now partly cancels it.

Gain error held from typical (squarer_gain_held, at most 2.15 %)
    The same runs as error_corners: 15.7 % (first cut), 8.5 % (matched loop),
    7.5 % (servo), 5.1 % (merged, extracted, G = 9), 4.38 % (merged,
    extracted, G = 10 and again G = 6 with the DAC turned round), and 4.68 %
    with the cascodes of attempt 6 (schematic, make gain-drift), and 4.69 %
    on the design of the headroom attempt 2 (extracted, G = 4). The causes
    are those above.

Squarer shape (squarer_shape, at most 0.5 %FS)
    The row is missed only at ff_cold, 0.547 %FS on the extracted core with
    G = 4, where the schematic reads 0.507 (error_held at ff_cold, each run
    below on the schematic with G = 4 and compared with that figure). The
    runs point at the output mirror's fold units, whose VSD is set by the
    sum-node cascodes' gate VCPO, a replica at 10 uA above 35 kohm.

    1. Sum-node cascodes XPpk and XPnk from 60/0.5 to 120/0.5: 0.501 %FS.
       (A narrowing to 30/0.5, tried for headroom, had raised it.) Not kept,
       since the gain is too small to carry the extraction's 0.04 %FS.
    2. VCPO moved with the replica's resistor XRpo: at l = 40 (about 60 mV
       lower) 0.471 %FS, at l = 28 0.579 %FS. The shape follows the fold
       units' VSD.
    3. Both, with XRpo at l = 44: 0.453 %FS, but the headroom at ss_hot fell
       from 65.6 to -50.0 mV on the schematic, with XPpk out of saturation at
       (10, -10) uA. Not kept.

    The fold units need more VSD at ff_cold without taking it from the
    sum-node cascodes at ss_hot. A VCPO that follows the sum-node level, in
    place of the fixed resistor, would do that.

Start-up (startup, settled within 10 us)
    The bench gives no value where the settled output misses the product by
    more than 5 %FS. That has happened only at the corners where
    error_corners is missed with the codes from typical, so its attempts are
    those of error_corners above. In the CI run of 9dbada3 (extracted core)
    the output settles in 6.8 us at tt and 6.9 us at ff_cold, gives no value
    at ss_hot and ff_hot, and at ss_cold, where the settled output now lies
    within 5 %FS of the product, it takes 15.8 us to come within 1 %FS of its
    final value. That slow settling at ss_cold was hidden before, when the
    bench gave no value there. It is the run with every DAC bit set (G = 15,
    OS = 63). The same transient, rerun in plain ngspice from the CI run's
    deck (extracted core) with the internal nodes written out, shows two slow
    parts. The offset DAC's reference node OFS comes down from 1.2 V at 6 us
    to its 0.455 V level only at 14 us, pulled by one 0.28 uA NR unit. Then
    the servo's integrator node creeps from 0.58 to 0.80 V until 22 us while
    PB moves by 4 mV. The operating point shows why: 1.74 of the 1.9 uA tail
    of the steering pair goes to SD, so at G = 15 and ss_cold the servo sits
    near the top of its IB range, where the pair has little gain left. A
    stronger pull on OFS at power-up and more servo range at ss_cold are the
    next steps.

Mismatch yield (mismatch_yield, at least 38 of 40 within 5 %FS)
    1. First cut: 0 of 40 (schematic).
    2. Matched loop and common-centroid bias array: a two-sample trial gave
       untrimmed offsets of -2.95 and +3.44 uA, beyond the 1.55 uA range
       (schematic).
    3. Merged design with the servo: 0 of the first 10 samples within 5 %FS,
       8.8 to 36.4 %FS, with the gain code at an end of its range in four of
       them (extracted core, sign-off run stopped after 10 samples because a
       sample took about 13 minutes). With the faster benches the whole run
       reached every sample, 2 of 40 within 5 %FS (whole sign-off run, same
       design).

    The CI run of 9dbada3, after the headroom and supply changes, gives 0 of
    40 (5.6 to 39 %FS). The changes removed and added devices, so the fixed
    seed draws other samples, and the two runs do not tell a change of
    sigma apart from the draw. One reference unit less in PH and in the
    complement sink raises the offset sigma at IOUT from about 1.36 to
    1.37 uA (a Pelgrom estimate).

    The budget above explains it. The offset sigma at IOUT is 1.36 uA against
    0.75 uA, the splitter's untrimmed input offsets give 3.5 %FS of
    feedthrough sigma at full scale, and the fifth-current replica's error
    sigma of 7.6 % of I_x uses most of the gain range. Matching inside the
    bandwidth budget does not reach these figures by area alone. The next steps
    are a full-current replica in the core's centroid and either driven gate
    nets in the splitter or a trim of each input's offset.

Headroom (headroom, at least 50 mV over VDsat)
    1. The gain DAC's cascode_low diode moved from nfet_01v8 2/8 to
       nfet_01v8_lvt 8/4, which drops the fixed branch's drains from the IREF
       level by 0.2 to 0.3 V, so the fixed-branch cascode stays saturated when
       IXR comes down to about IREF at ss_cold. The gain DAC's least margin
       went from -81.1 mV (ss_cold) to 133.6 mV, and the fixed branch lost
       0.5 % of I_x, so the nominal gain code went from 6 to 5 (benches/headroom.py
       on the schematic outside signoff at the five corners, and make trim on
       the extracted core). The macro's least margin on the schematic, with
       G = 6 and every bit set, is then -14.2 mV at ss_cold (the servo's
       XNucak), 49.5 at tt, 42.6 at ss_hot, 49.7 at ff_cold and 9.0 at ff_hot
       (the I_x diode's cascode XPxk). In the CI run of f6050e2 (extracted
       core) the macro reads -46.7 mV at ss_cold, -7.9 at ff_hot, 38.4 at
       ss_hot, 47.9 at tt and 50.2 at ff_cold, with the gain DAC at 134.6 mV.
       The largest gain step at ff, 27 C rose from 1.186 to 1.196 %, within
       its 1.2 % limit by a hair, because the steps are a share of a smaller
       I_x.
    2. Four groups of devices at once, each found on the schematic with a
       probe of its node levels at the corner (``signoff sim ... headroom
       --schematic``).

       * The servo's I_x diode. A cascoded lvt diode has only about one VT to
         share between its own VDsat and its cascode's, 0.24 V at ff_hot. The
         units went from 4/16 to 3/16, which raises their VSG more than their
         VDsat, and the cascode XPxk from 12.5/0.5 to 210/1, whose VDsat falls
         to about 90 mV while the longer channel holds CX up. The copies'
         cascodes follow at 8.4/1. Both then keep 62 mV or more at every
         corner and code (0 and 15), where XPxk had 9 mV at ff_hot.
       * The u_ref turn-around XPud and XPua, from pfet_01v8 12/4 to
         pfet_01v8_lvt 15/16 at the I_x units' density, with 42/1 cascodes.
         UD rises from 0.35 to about 0.7 V at ss_cold, and XNucak goes from
         -14 mV to 320 mV.
       * The squarers' IB cascodes XMb1k and XMb2k from 8/0.5 to 16/0.5, and
         the servo's replica and diode cascodes at the same density. At
         ss_cold with G = 15 the IB units went from 41 to 84 mV.
       * The output mirror's booster inputs XNbo and XNbd from lvt 20/1 to
         6/1, whose higher VGS lifts SDD and SOD at 125 C (XNe and XNo from
         26 to 84 mV at ff_hot), and the fold cascodes XNfk and XNck from lvt
         2.4/0.5 to nfet_01v8 20/0.5, which sit lower on VCNO with less
         VDsat (XNck from 15 to 123 mV at ff_hot). The boosters' level now
         falls by about 160 mV from cold to hot, so at ss_cold the output
         cascode XNok sits near its knee with IOUT at 0.5 V, and zout there
         fell from 230 to 47 Mohm on the schematic (34.7 Mohm on the
         extracted core in the CI run of 9dbada3), still above its 20 Mohm.

       On the extracted core (signoff sim headroom at each corner, on the
       merged design with G = 4 from make trim) the least margin is 81.9 mV
       at tt, 77.3 at ss_cold, 62.6 at ss_hot, 68.8 at ff_cold and 59.7 at
       ff_hot, the same figures as the CI run of 9dbada3, where the row is
       met. The servo's copies into the replica are closer too (see the
       gain drift table above), and the nominal gain code moved from 5 to 4.

Open design problems
--------------------

* Gain drift outside the servo (see error_corners above).
* Mismatch: offset sigma 1.36 uA at IOUT against 0.75 uA, input offsets that
  show as feedthrough, and the replica's error (see mismatch_yield above).
* Run time. The CI job on commit c47fe1b took 57 minutes on 8 cores, 82
  minutes on 9dbada3 with other runs sharing the machine, 72 minutes on
  2bd6c0b, and 62 minutes on bb54540 (every cold start of an operating point
  on the extracted core still falls back on gmin stepping, while the schematic
  now converges at once). The decks that solve many operating points (zin,
  dac_step, startup) take 8 to 20 minutes a corner with every core busy.
* Output impedance at ss_cold. The boosters' level that the headroom at
  125 C needs leaves the output cascode XNok near its knee at ss_cold with
  IOUT at 0.5 V, 34.7 Mohm there on the extracted core against 20 (signoff
  sim zout at ss_cold). A booster set point from the difference of an
  nfet_01v8 and an lvt VGS would hold the drains level over temperature.
* Supply current, 0.964 mA at tt on the extracted core (see Supply current
  above).
* Start-up gives no value at ss_hot and ff_hot, where the settled output
  misses the product by more than 5 %FS because of the gain drift, and takes
  15.8 us at ss_cold with every DAC bit set (see Start-up above).
* The translinear loop's margin and the offset step at the passive crossings
  (see Crossing runs above).

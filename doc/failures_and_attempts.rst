SIAQ design failures and recorded attempts
==========================================

This document keeps what went wrong while SIAQ was built. Each design
failure is a short note with its cause and its fix, and each row that was
missed has one entry with the attempts made at it: what was changed, the
figure it gave and the run that gave it. Each note describes the circuit of
its time, so several fixes were later replaced. The circuit as it stands and
its budgets are in *SIAQ design notes*, and the rows that are still open are
listed in signoff/pending.

Design failures
---------------

Unless a note names another run, each figure below comes from a schematic
run of the bench it names, made with ``signoff sim signoff/siaq.toml BENCH
--corner CORNER`` or ``make demo``.

Squarer and translinear loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Translinear loop with Ib into X
    The first loop closed Ia - Ib = u at X itself, with M4's drain on X. X sits
    at VGS1 - VGS3, a few tens of millivolts, so M4 was always at the edge of
    triode. Fix: M4's current is mirrored to LOOP by a pfet_01v8_lvt mirror and
    the loop is closed there, through Ms.

Squarer polarity
    With Ia mirrored to LOOP and M4 on LOOP, the feedback through Ms was
    positive. Fix: mirror Ib instead and let M3 pull from LOOP.

M2 in weak inversion
    A wide M2 gives X more room, but in weak inversion its body effect no
    longer cancels that of M3 as X moves, and the pair sum picked up a quartic
    term of 27 nA. Fix: M2 is W/L = 10 at 5 uA, near threshold rather than below.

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
    takes the supply current at tt to 0.88 mA. The matched loop later dropped
    this X current.

Regulated cascode in triode at slow and hot
    At ss_hot and u = -20 uA, LOOP fell to 0.05 V above IN, Mcg left
    saturation and the squarer input impedance rose to 1.5 kohm. Fix: Mcg
    twice as wide (W = 40 um) and Ms narrower (W = 3 um), which took ss_hot to
    570 ohm. A wider amplifier Ma would lower IN further and reach 195 ohm,
    but it raised the typical error to 1.55 %, so the row stayed open then.
    It is met in the present design, 192.62 ohm at ss_hot on the extracted
    core (CI run of c47fe1b).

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
    the follower at 8 uA and 6 pF at LOOP (four 27.5 um MIM squares), which
    gave 55 degrees or more at every corner. A fifth square came later
    (Translinear loop turned round with the servo's IB, below).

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

Translinear loop turned round with the servo's IB
    With the servo, IB rose to about 14 uA at some corners, and at u = -20 uA
    the loop gain changed sign again. Fix: the loop-node sources at L = 2, whose
    lower output resistance outweighs M3's coupling, matched in width to the
    fold units at tt. Then 55.9 degrees at tt and 54.3 at ff_cold, and a fifth
    loop-node capacitor (7.5 pF) gave 60.8 at ff_cold.

Input impedance at slow and cold with the servo
    The servo lifts IB to 14.4 uA at ss_cold, which left the input cascode
    short of current, and zin read 248 ohm. Fix: the fold and loop-node sources
    at 1.1 units (33 uA), 135 ohm.

Corner lost to the bandwidth repair
    The 1.5/1 Ib folds of the bandwidth repair (bandwidth attempt 5 below)
    took error_corners at ff_cold from 4.52 to 5.95 %FS, while the row's worst
    figure fell from 6.42 to 5.95 %FS (whole runs of 7c7fa01's and 75d90e1's
    trees), and the review of the change read only the worst figure. The
    fold's diode had its drain at its gate, 0.14 to 0.38 V above IN, so the
    L = 1 copy ran 1.2 to 3.7 % short, by an amount that moved with the fold
    current and the temperature. The shorter folds raised the gain at tt,
    which moved the trim from G = 4 to 6, and lowered the cold corners' gain
    against tt. An ideal copy (doc/experiments/ideal_fold_copy.patch) takes
    0.8 to 1.9 % off the gain drift of every corner (*SIAQ design notes*,
    Error over the corners). Not mended: a cascode that holds the diode's
    drain at the input level met the row but had no headroom at the least fold
    current (error_corners attempts 7 to 14 below), so ff_cold stays listed in
    signoff/pending.

Fold cascode on the follower's node
    The first cut of the fold cascode named its source node FD, the
    squarer's name for the flipped follower's gate, and so tied the fold's
    diode to that gate. A transient from the supply ramp at (10, 10) uA left
    squarer 1 latched with IN at 1.72 V at tt, ss_cold and ff_hot. Fix: the
    node is FQ. The start-up transient then settled at all three.

Placer moved the loop away from the fold
    With the four new rows of the fold cascode and its bias, the layout
    script's row optimizer found another order, in which M4 and M1 sat six and
    eleven rows from the folds. IF carried 42 to 49 fF of wiring against 21 to
    25 fF, G2 79 against 60 fF, and the translinear margin at ff_hot fell from
    58.16 to 55.04 degrees. Fix, for attempts 11 to 14: the row order written
    out in the layout script, the order of the design before with Nqk beside
    Nq and the bias replica after the IB units, which left IF at 24 to 30 fF.
    The cascode was not kept, so the script keeps its own order.

Gain servo and gain DAC
~~~~~~~~~~~~~~~~~~~~~~~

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

Replica loop read with the wrong sign
    With the servo closed, the replica loop's gain turns round below the servo's
    crossover, a nested-loop effect. Fix: the loop bench opens the servo for AC
    while it reads the replica loop.

Slow start-up from the top of the servo's range
    With a larger integrator the servo took 12.3 us at tt, because the
    integrator gets only about 0.2 uA near the top of its range. Fix: 0.75 pF,
    which gives 4.8 us and 64.5 degrees at ff_hot.

Gain DAC cascode stack at slow and cold
    With the IB units moved to gm/ID = 10, the headroom bench at ss_cold named
    the gain DAC's FLIP_CASCODE, 22 mV into triode above its cascode stack.
    Fix: the flip pfets are 16/8 instead of 4/8, in weak inversion. The bench
    then names FIXED_CASCODE, 6 mV short at ss_cold, where PB is too low for it
    (mended by headroom attempt 1 below).

Gain code reversed by the servo
    With the servo the gain goes with I_x, so the gain DAC, which had raised IB
    with the code, now raised the gain with it, and gain_step_low read -1.22 to
    -1.14 % at the three trim corners. Fix: the DAC steers a bit into IXR
    while the bit is low, so its current is I_G = 10 uA (1.08 - 0.01 G), and
    the nominal gain code moves from 10 to 6 (``make trim`` on the extracted
    core).

Splitter and bias
~~~~~~~~~~~~~~~~~

Bias sources 2 % above the sinks
    The pfet bias reference was fed by nfet units whose drains sat 0.23 V above
    the IBIAS diode, and the pfet copies sat at higher VSD than their diode.
    The squarer inputs carried 0.7 uA of offset difference, which showed as
    1.2 % of linear feedthrough. Fix: all pfet outputs are cascoded from a
    cascoded diode, and all nfet sinks copy a second nfet diode fed by a pfet
    unit, so every bias current is the same pfet unit current.

Splitter ratios from unequal widths
    The first reworked splitter used 12 um feeds against 24 um copies and a
    40/80 pfet pair, which came out 0.6 and 0.95 % low because the models are
    binned by width. The pfet path read about 1.5 % low. Fix: every ratio made of
    whole units, each with its own cascode. The input errors fell to about 100 nA.

Splitter cascode bias from a resistor
    A resistor replica for the splitter's nfet cascodes left the copies 59 mV
    above VDsat at ff_hot. Fix: a self-biased replica of an lvt diode over an
    nfet_01v8 on the same gate, 89 mV there.

Output mirror and offset DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Benches and flow
~~~~~~~~~~~~~~~~

Bandwidth read at iy = 0 only
    The bw bench set ix = 10 uA and left iy at zero, where IOUT is zero and
    the difference diode sits at its standing current, so the row never saw
    the output mirror near full scale. With iy at +10 uA the diode carried
    1.4 uA at ss_hot and the bandwidth was 7.03 MHz there (extracted core,
    ``signoff sim signoff/siaq.toml bw --corner ss_hot`` on c37dd90 with the
    new bench), against 10.38 MHz at iy = 0. Fix: the bench runs iy at -10,
    -5, 0, 5 and 10 uA and reports the least, and the model's pole is fitted
    at the slowest of those levels. The circuit's attempts are under the
    bandwidth row below.

Power-factor record time repeated at an iy step
    ``make datasheet`` stopped with "record.csv: time_s does not rise" on
    75d90e1: the transient of the model's power-factor record had written the
    times 0.1 and 0.11 s twice, zero crossings of the rectified line and so
    breakpoints of its pwl source, which scripts/datasheet_figures.py read
    as a garbled table, since it held the record's time to the strict rise of
    a frequency sweep. Fix: the record's time must not fall; frequencies and
    output voltages must still rise strictly. The THD windows are read by
    siaq/thd.py, which still requires a strict rise inside each window.

Input level against the bench source
    An early bench returned the 1 Mohm sources to 0.60 V while the pins sat at
    0.65 V. The 50 nA that this put on each input showed as 0.5 % of linear
    feedthrough per input, which looked like a circuit fault. Fix: every bench
    returns the sources to the typical pin level, 0.65 V (vsrc in
    benches/testbench.spice).

Supply current counted the bench
    The first supply-current bench read the bench's own supply, which also fed
    the IBIAS source and the load bias. Fix: the macro has its own supply branch
    (vidd) in every bench.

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

Trim and impedance decks spent their time on cold starts
    dac_step.sp solved 37 operating points and zin.sp 20 ac analyses, each
    from a cold start with gmin stepping on the extracted core, and took 382
    and 208 s at tt (signoff sim, eight benches run at once). Fix: both
    are command benches on a deck settled once with its own nodesets
    (benches/dac_step.py and benches/zin.py), 79 s each on the same run, with
    the same figures at tt within 0.06 nA and 0.07 ohm. At ff_hot the largest
    gain step moved from 1.177 to 1.198 % (limit 1.2) and the offset step
    from 54.12 to 54.03 nA. Both decks were rerun on the header and netlists
    of that corner from the CI job of 2a62c32: the plain deck, whose every
    operating point is a cold start with gmin stepping, gives 1.177 %, and
    the command bench gives 1.198 % whether its points come from a dc sweep
    or from separate operating points, at reltol 1e-3 or 1e-5, and its
    largest step is the one from code 14 to 15. So the gain near the top
    code depends on where the solver starts, which fits the servo sitting
    near the end of its range there (the servo range is open in
    signoff/pending with start-up). The start-up deck still
    takes 480 s at tt, in its eight 40 us transients at a 10 ns step. Saving
    only i(vmeas) changed nothing (476 s). A 50 ns step took 167 s at tt and
    moved its figure from 6.81 to 6.90 us, but at ss_cold the output then
    wandered by 23 to 40 nA from its operating point and the figure read
    35.0 us against 15.8, so the deck keeps its 10 ns step.

Model pins as plain resistances
    The first model took each input pin as a level behind its small-signal
    resistance, 3147 ohm at tt. The splitter's diode is not linear over
    -10 to 10 uA: at -10 uA the pin sits 8.3 mV below the resistor's line, so
    its 1 Mohm source returns 8.3 nA less, and with both inputs at -10 uA the
    model missed the transistors by 0.177 %FS at tt and 0.265 %FS at ss_hot
    (model bench, extracted core). Fix: each pin carries a cubic curvature
    fitted to the dc sweep with the other input at zero, and agree_pct fell
    to 0.02 to 0.07 %FS over the five corners.

Model pin with a second root
    With the fitted curvature the pin's current was a plain cubic of its
    voltage, which turns round far outside the input range. ngspice found
    the operating point at V(IX) = -0.12 V, where the cubic meets the source
    again, and the model grid missed by 16.8 %FS. Fix: beyond twice full
    scale the cubic goes on as its tangent, so the pin is monotonic and the
    fit fails if the cubic turns round inside that span.

Record sources in the grid's dc sweep
    The power-factor record's sources were first behavioural current sources
    (10 uA times the magnitude of a sine, and a pwl(time) of the iy steps)
    left in the model's deck. In the grid's dc sweep the iy source read its
    last value, 8 uA, at every point, and the model grid missed by 80 %FS.
    Fix: independent pwl sources, which a dc analysis reads at their dc value
    of zero, the line as a pwl with a point every 25 us and a point on every
    zero crossing.

Recorded attempts at missed rows
--------------------------------

Each attempt names the design, the run and whether it used the schematic or
the extracted core. Rows that are met now keep their attempts here too. A row
of signoff/pending that has no entry here has no recorded attempt.

Multiplication error at every corner (error_corners, at most 5 %FS)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
   schematic, with and without PATCH, both before the gain DAC change of
   headroom attempt 1, at G = 6). Not kept.

The gain DAC's cascode change (headroom attempt 1) moved the nominal gain
code to 5. The CI run of f6050e2 then gives 0.37 %FS at tt, 5.13 at ss_cold,
3.71 at ss_hot, 4.30 at ff_cold and 6.73 at ff_hot (extracted core), with the
gain held within 4.74 %. After headroom attempt 2 and the supply cuts, make
trim gives G = 4, 0.61 %FS at tt, and error_held on the extracted core gives
3.85 %FS at ss_cold, 5.32 at ss_hot, 4.63 at ff_cold and 6.37 at ff_hot,
with gain errors of -2.22, +4.69, -3.51 and +4.27 % (signoff sim at each
corner, and the same in the CI run of 9dbada3).

Before headroom attempt 2, the IB copies and the u_ref turn-around were each
about 9 nA short at ss_cold, and the two I_x/2 copies, whose 0.5 um cascodes
held their drains lower than the diode's, carried 20 nA too much at ff_hot
(replica term -2.88 % at ss_cold and +1.57 % at ff_hot, make gain-drift).
With the copies' cascodes at the diodes' density and the turn-around on lvt,
every copy error is within 5 nA and that term within 1.3 %. The present gain
drift, split into its ratios, is in *SIAQ design notes* (Error over the
corners). Its largest term is the tracking of the squarers' law against the
replica's, which attempt 6 turned round.

The 1.5/1 folds of the bandwidth repair then took ff_cold over the limit
(design failure "Corner lost to the bandwidth repair" above). The attempts
below were each run with ``signoff sim signoff/siaq.toml BENCH --corner
CORNER`` on the extracted core, the codes found by ``make trim`` on the same
tree, and they are judged on error_held at the four corners together with the
bandwidth at ss_hot (at least 10 MHz) and the translinear margin at ss, 125 C,
1.62 V with the passives low (loop bench on benches/crossings.toml, 55.38
degrees before), since the repair must not cost either. Attempts 7 to 10 ran
on the layout script's own row order, the rest on the written-out order.

7. Fold cascode Nqk (nfet_01v8_lvt 8/0.5) with its gate VCF from one replica
   in siaq_core, G = 2: 3.75 %FS at ss_cold, 2.39 at ss_hot, 3.76 at ff_cold
   and 3.07 at ff_hot, gain held within 2.86 % and shape within 0.54 %FS,
   but 9.96 MHz at ss_hot and 55.04 degrees at ff_hot. With the accurate
   copy the squarers give 3.5 % less output per IB, so the servo set IB 3.5 %
   lower (13.39 against 13.87 uA at tt, schematic), and G = 2 leaves two codes
   of gain trim upwards. The placer's new order added wiring (design failure
   above).
8. As 7 with the loop-node MIM squares 26.5 um: 10.27 MHz, but 53.94 degrees
   at ff_hot. Not kept.
9. As 7 with the output copy M3o 3.5 % wider (10.1 um), G = 5: 10.27 MHz and
   55.71 degrees at ff_hot, 4.50 %FS at ff_cold with a shape of 0.77 %FS.
10. As 9 with the replica's Ncfk at 2.5/0.5, 1/1 and 1/2, which move the
    diode's drain about 25 mV down and 20 to 40 mV up: 10.07, 10.19 and
    10.09 MHz, and 55.80 degrees at ff_hot for 2.5/0.5. Not kept.
11. As 9 on the written-out row order: 10.51 MHz at ss_hot, 57.30 degrees at
    ff_hot but 54.17 at the low-passive crossing, 2.98, 2.73, 4.50 and 3.70
    %FS at ss_cold, ss_hot, ff_cold and ff_hot, and the shape at ff_hot 0.502
    %FS, where it was 0.34 and met.
12. As 11 with the MIM squares 27.5 um and M3o at 10.1, 9.9 and 9.75 um
    (G = 5, 3 and 2): 10.17, 9.96 and 9.86 MHz, 55.24, 54.81 and 54.50 degrees
    at the crossing, 4.50, 3.64 and 3.76 %FS at ff_cold, and the shape at
    ff_hot 0.502, 0.471 and 0.452 %FS (ff_cold 0.77, 0.61 and 0.54). With the
    codes swapped, M3o at 10.1 um with G = 2 gave 0.494 %FS and 9.75 um with
    G = 5 gave 0.455, so the shape follows the output copy, which loads the
    output mirror, and not IB.
13. As 12 with M3o at 9.75 um and Nqc short, 1.39/1 under 1.5/1 (MIM 27.5 and
    27.25 um) and 1.11/0.8 under 1.2/0.8 (MIM 27.5 um), G = 5: 10.73, 10.91
    and 10.93 MHz and 57.35, 56.85 and 57.96 degrees, but 5.55, 5.55 and
    5.63 %FS at ff_cold, with the shape 0.84 %FS there and 0.57 to 0.59 at
    ff_hot. Not kept.
14. As 12 with M3o at 9.75 um and Nqc at 1.47/1 (a copy 2 % short), G = 3
    (doc/experiments/fold_cascode.patch for the cells): 10.07 MHz, 55.30
    degrees at the crossing, 4.28 %FS at ff_cold (shape 0.59) and 3.09 at
    ff_hot (shape 0.481). On the same rows M3o at 10.0 um with the full copy
    (G = 4) gave 10.07 MHz, 55.03 degrees, 4.02 and 3.46 %FS and a shape of
    0.486 at ff_hot, and M3o at 9.9 um with Nqc at 1.48/1 (G = 4) 10.14 MHz,
    55.35 degrees, 4.41 and 3.20 %FS and 0.493.


Attempt 14 was then run at the crossings (``make crossings`` on the
uncommitted tree, stopped after the headroom, loop, bandwidth, error grid,
zin, zout and DAC benches). It gave 3.64 to 5.24 %FS on the error grid
(against 5.72 to 6.76 before), 10.50 MHz and more at every bandwidth
crossing and 55.30 degrees and more for the translinear loop, but the
headroom bench read -25.2 mV at ss, 125 C, 1.62 V with the passives low,
-20.8 at ff, 125 C, 1.62 V, 3.1 at ss, -40 C, 1.98 V and 17.6 at ff, -40 C,
1.98 V with the passives high, against 50 mV (51.8 mV and more before). At
the last of these, whose log names the devices, the least were the fold
cascodes at (-10, -10) uA with every DAC bit set (G = 15). On the schematic
at the nominal codes the cascode keeps only 7 to 61 mV at (10, 10) uA over
the five corners, 7 mV at ss_hot. The whole sign-off run of attempt 14 was
stopped before it ended, so it gave no figures.

The cascode needs its VDsat and 50 mV, about 0.15 V, between IF and the input
level at the least fold current (5 to 7 uA at u = -20 uA), where IF is the
fold diode's VGS and sits only 0.10 to 0.15 V above IN. A lower VCF gives that
room only by holding the diode's drain below IN, which brings the copy error
back with the other sign and, at 27 uA where the diode is near triode at
ss_hot, costs bandwidth (attempt 10). IF can rise at the low end only with a
longer or narrower diode, which raises it further at the high end, where the
IF sources fell to 49.0 mV over VDsat at the low-passive crossing when the
1.25/1 folds put it 58 mV above the 1.5/1 folds (bandwidth attempt 4), and
adds gate load to the loop's second path, or with more fold current, which the
supply row can not take. The cascode was therefore not kept, the design stays
as it was, and ff_cold stays listed in signoff/pending at 5.95 %FS, its best
figure with every other row held.

Gain error held from typical (squarer_gain_held, at most 2.15 %)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same runs as error_corners: 15.7 % (first cut), 8.5 % (matched loop),
7.5 % (servo), 5.1 % (merged, extracted, G = 9), 4.38 % (merged, extracted,
G = 10 and again G = 6 with the DAC turned round), 4.68 % with the cascodes
of attempt 6 (schematic, make gain-drift), and 4.69 % on the design of
headroom attempt 2 (extracted, G = 4). The causes are those of error_corners.

Squarer shape (squarer_shape, at most 0.5 %FS)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row is missed only at ff_cold, 0.547 %FS on the extracted core with
G = 4, where the schematic reads 0.507 (error_held at ff_cold, each run below
on the schematic with G = 4 and compared with that figure). The runs point at
the output mirror's fold units, whose VSD is set by the sum-node cascodes'
gate VCPO, a replica at 10 uA above 35 kohm.

1. Sum-node cascodes XPpk and XPnk from 60/0.5 to 120/0.5: 0.501 %FS.
   (A narrowing to 30/0.5, tried for headroom, had raised it.) Not kept,
   since the gain is too small to carry the extraction's 0.04 %FS.
2. VCPO moved with the replica's resistor XRpo: at l = 40 (about 60 mV
   lower) 0.471 %FS, at l = 28 0.579 %FS. The shape follows the fold
   units' VSD.
3. Both, with XRpo at l = 44: 0.453 %FS, but the headroom at ss_hot fell
   from 65.6 to -50.0 mV on the schematic, with XPpk out of saturation at
   (10, -10) uA. Not kept.

The attempts show that the fold units need more VSD at ff_cold without
taking it from the sum-node cascodes at ss_hot, which a VCPO that follows the
sum-node level, in place of the fixed resistor, would give.

Start-up (startup, settled within 10 us)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench gives no value where the settled output misses the product by
more than 5 %FS. That has happened only at the corners where error_corners
is missed with the codes from typical, so its attempts are those of
error_corners above. In the CI run of 9dbada3 (extracted core) the output
settles in 6.8 us at tt and 6.9 us at ff_cold, gives no value at ss_hot and
ff_hot, and at ss_cold, where the settled output now lies within 5 %FS of the
product, it takes 15.8 us to come within 1 %FS of its final value. That slow
settling at ss_cold was hidden before, when the bench gave no value there. It
is the run with every DAC bit set (G = 15, OS = 63).

The same transient, rerun in plain ngspice from the CI run's deck (extracted
core) with the internal nodes written out, shows two slow parts. The offset
DAC's reference node OFS comes down from 1.2 V at 6 us to its 0.455 V level
only at 14 us, pulled by one 0.28 uA NR unit. Then the servo's integrator
node creeps from 0.58 to 0.80 V until 22 us while PB moves by 4 mV. The
operating point shows why: 1.74 of the 1.9 uA tail of the steering pair goes
to SD, so at G = 15 and ss_cold the servo sits near the top of its IB range,
where the pair has little gain left. No attempt at either part is recorded.

With the bandwidth attempts kept (G = 4, OS = 34) the bench gives 6.79 us at
tt and 6.73 us at ff_cold, a value at none of the other corners. At ss_hot
and ff_hot the settled output is 5.4 and 6.3 %FS above the product. At
ss_cold the zero-input runs end 120 nA or more from the operating point after
40 us, so the bench gives no time there either, where it gave 15.8 us before
(whole sign-off run of 7c7fa01's tree). A probe of the nominal-code
transient at ss_cold (extracted core, scratch deck outside the project)
shows IOUT at -190 nA at 20 us and -164 nA at 40 us against -14 nA at both
times on c37dd90, while the servo's integrator node moves from 0.50 to
0.84 V between 10 and 40 us in both designs. The output at zero input now
follows the servo's IB while it settles. The cause was not found in this
work. At zero input SUMP sits 20 mV above SUMN at ss_cold, against 12 mV
before (schematic operating points), from the larger standing current in
SUMP's common-gate device, which puts the squarers' output copies at
different drain voltages, but that alone was not shown to give 150 nA.

Mismatch yield (mismatch_yield, at least 38 of 40 within 5 %FS)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

The CI run of 9dbada3, after the headroom and supply changes, gives 0 of 40
(5.6 to 39 %FS). The changes removed and added devices, so the fixed seed
draws other samples, and the two runs do not tell a change of sigma apart
from the draw. One reference unit less in PH and in the complement sink
raises the offset sigma at IOUT from about 1.36 to 1.37 uA (a Pelgrom
estimate).

The mismatch budget in *SIAQ design notes* explains the misses. The offset
sigma at IOUT is about 1.66 uA against 0.75 uA (1.50 before the squarers' Ib
folds went to 1.5/1 units for the bandwidth), the splitter's untrimmed input
offsets give 3.7 %FS of feedthrough sigma at full scale, and the
fifth-current replica's error sigma of 7.6 % of I_x uses most of the gain
range. Matching inside the bandwidth budget does not reach these figures by
area alone.

Supply current (supply_current, at most 0.9 mA at tt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The idd bench read 0.995 mA at tt on the extracted core in the CI run of
f6050e2, before the reference cuts below. The servo, its references and the
33 uA fold and loop-node sources added about 110 uA to the design that met
the row. The attempts below were each run with ``signoff sim
signoff/siaq.toml idd --corner tt --schematic`` unless another run is named.

1. One unit each in the PBIAS, PH and complement-sink references, at the
   old unit sizes, so every copy keeps its current density and the operating
   point does not move. A PBIAS at half the current from a 2/2 copy of the
   IBIAS diode had come out 6 % under half a unit and moved every load fed
   from PBIAS, so the units keep their 4/2 and 16/2 sizes. PBIAS gets a
   20 x 20 um MIM capacitor to VDD, because half the gm now holds it.
   0.951 mA at tt (0.946 to 0.978 mA over the five corners), error_typical
   unchanged on the extracted core (make trim). On the merged design the
   extracted core reads 0.964 mA at tt (signoff sim idd). The complement's
   sigma at squarer 1 rises from 0.38 to 0.53 %, which adds about 0.01 uA to
   the offset sigma at IOUT (a Pelgrom estimate, not a Monte Carlo run).
   Kept.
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

The attempts show that what is left needs the input level held by other
means than XMpa's current (a cascoded fold copy), or a lower IB, which moves
the servo's set point and the output mirror's ratio.

Headroom (headroom, at least 50 mV over VDsat, met)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. The gain DAC's cascode_low diode moved from nfet_01v8 2/8 to
   nfet_01v8_lvt 8/4, which drops the fixed branch's drains from the IREF
   level by 0.2 to 0.3 V, so the fixed-branch cascode stays saturated when
   IXR comes down to about IREF at ss_cold. The gain DAC's least margin
   went from -81.1 mV (ss_cold) to 133.6 mV, and the fixed branch lost
   0.5 % of I_G, so the nominal gain code went from 6 to 5 (benches/headroom.py
   on the schematic outside signoff at the five corners, and make trim on
   the extracted core). The macro's least margin on the schematic, with
   G = 6 and every bit set, is then -14.2 mV at ss_cold (the servo's
   XNucak), 49.5 at tt, 42.6 at ss_hot, 49.7 at ff_cold and 9.0 at ff_hot
   (the I_G diode's cascode XPxk). In the CI run of f6050e2 (extracted
   core) the macro reads -46.7 mV at ss_cold, -7.9 at ff_hot, 38.4 at
   ss_hot, 47.9 at tt and 50.2 at ff_cold, with the gain DAC at 134.6 mV.
   The largest gain step at ff, 27 C rose from 1.186 to 1.196 %, within
   its 1.2 % limit by a hair, because the steps are a share of a smaller
   I_G.
2. Four groups of devices at once, each found on the schematic with a
   probe of its node levels at the corner (``signoff sim ... headroom
   --schematic``).

   * The servo's I_G diode. A cascoded lvt diode has only about one VT to
     share between its own VDsat and its cascode's, 0.24 V at ff_hot. The
     units went from 4/16 to 3/16, which raises their VSG more than their
     VDsat, and the cascode XPxk from 12.5/0.5 to 210/1, whose VDsat falls
     to about 90 mV while the longer channel holds CX up. The copies'
     cascodes follow at 8.4/1. Both then keep 62 mV or more at every
     corner and code (0 and 15), where XPxk had 9 mV at ff_hot.
   * The u_ref turn-around XPud and XPua, from pfet_01v8 12/4 to
     pfet_01v8_lvt 15/16 at the I_G units' density, with 42/1 cascodes.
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
   met. The servo's copies into the replica are closer too, and the
   nominal gain code moved from 5 to 4.

Bandwidth (bandwidth, at least 10 MHz, least over iy from -10 to 10 uA, met)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bench over the whole iy range the design of c37dd90 gave 7.03 MHz
at ss_hot (iy = +10 uA) and 9.56 MHz at iy = -10 uA (extracted core). On the
schematic at ss_hot a probe of every stage at (10, +10) uA showed the
difference diode at 1.4 uA (two units of 0.70 uA and 11 uS each), and at
(10, -10) uA the splitter's outputs 0.89 to 0.95 of their DC value at 10 MHz,
from the IY diode at 10 uA and the pfet mirror's gate net at 5 uA. The sum
of the four squarer outputs, the response of an ideal output mirror, was
11.1 MHz at iy = +10 uA and 9.3 MHz at iy = -10 uA. Each attempt below was
run with ``signoff sim`` on the extracted core unless it says otherwise.

1. Difference diode and output copy units 3/2 to 1.5/1, standing current
   and output source 1.5 times wider (60/4 units, 8.4 and 21 uA), splitter
   nfet units 12/1.65 to 8/1.1 and pfet units 28/0.7 to 20/0.5: 9.84 MHz at
   ss_hot (iy = +10 uA) and 11.47 MHz at ff, 125 C, 1.62 V, but the output
   impedance at ss_cold fell to 13.6 Mohm at IOUT = 0.5 V, below its
   20 Mohm, and the headroom at ss_hot to 51.0 mV. Not kept.
2. As attempt 1 with difference units of 1.8/1.2 and the diode's and
   output's nfet cascodes three times wider (lvt 24/0.5 and 60/0.5): 9.71 MHz
   at ss_hot (iy = +10 uA), 13.45 at tt, 14.56 at ss_cold, 17.60 at ff_cold
   and 11.88 at ff_hot (whole sign-off run on the uncommitted change), and
   11.28 MHz at ff, 125 C, 1.62 V, with the output impedance at 30.3 Mohm at
   ss_cold, the translinear margin at 56.9 degrees at ff_hot and the headroom
   at 51.9 mV at ss_hot. Kept, with the three changes below.
3. As attempt 2 with the loop-node MIM capacitors 26.5 um a side instead
   of 27.5 um, 7 % less: 10.33 MHz at ss_hot, but the translinear margin
   fell to 54.75 degrees at ff_hot. Not kept.

Attempt 2 then changed in three places for other rows. The 8/1.1 splitter
units put the pins at 0.670 V at tt, 16 mV above 0.65 V, and the typical
error rose to 0.81 %FS, so the units are 10/1.1 (0.656 V). The 1.8/1.2
difference units left the common-gate device XPgp 30.5 mV over VDsat at ff,
125 C, 1.62 V (``make crossings``), against 56.6 mV before, so the units are
2.4/1.2 (55.5 mV there on the schematic). The 20/0.5 pfet units raised the ix
feedthrough at ff_hot from -40.75 to -39.68 dB, because they copy 20 uA less
exactly, so they are 28/0.7 again (-41.00 dB). The design as it stands gives
9.79 MHz at ss_hot (iy = +10 uA), 13.66 at tt, 14.77 at ss_cold, 18.09 at
ff_cold and 12.00 at ff_hot (whole sign-off run on the uncommitted change,
G = 4 and OS = 34 from make trim). Its supply current at tt is 9.7 uA above
the design before these attempts (960.6 against 950.9 uA, ``make supply``,
schematic), and the idd bench reads 0.974 mA against 0.964.

Trials on the schematic at ss_hot, each against 10.75 MHz at (10, +10) uA for
attempt 2 before its three changes: twice the standing current with the 3/2
units and the splitter of c37dd90 (10.32 MHz, but 21 Mohm at ss_cold on the
schematic, where the extracted core reads about three quarters of it),
common-gate devices 40 or 50 um wide instead of 80 (within 0.05 MHz), the
booster capacitors halved (0.1 to 0.4 MHz lower), and an nfet_01v8 4/1 in
triode in series with four of the five loop-node capacitors for a zero (phase
margin 84 to 110 degrees, but 9.24 MHz, since the input current enters at the
node that the zero compensates). Stage by stage at 10 MHz in attempt 2, the
squarers keep 0.76 of their DC gain with about 60 degrees of lag, the sum node
0.99 with 19 degrees and the output copy 0.96 with 14 degrees. On attempt 1's
extraction, removing the wiring capacitance of the four loop nodes (437 to 449
fF each) gave 0.42 MHz back, and that of SUMP (224 fF) 0.33 MHz.

After these three attempts what remained at ss_hot was the squarers'
translinear loops, whose crossover is bounded by the phase margin at ff_hot,
where the drawn wiring costs about 5 degrees (62.3 on the schematic against
56.9 extracted at u = -20 uA, finding on floorplan and wiring in *SIAQ design
review*), while the loop-node MIM capacitors sit at their high end at ss_hot.

Probes on the extraction of 1c01dd5 at ss_hot and (10, +10) uA, each output
copy M3o brought out through its own zero-volt source, showed where the
loops lose it. Squarer 1 (u = +20 uA) moved by 0.71 times iy and fell by
3 dB at 13.9 MHz, squarer 2 (u = -20 uA) by -0.29 times iy at 17.1 MHz, and
their sum, 0.42 times iy, at 10.25 MHz; IOUT fell by 3 dB at 9.77 MHz.
The linear parts u/2 cancel between the two, so a small difference in their
lag shows in the sum. Ideal current sources in place of the splitter's
outputs gave 9.30 MHz at IOUT, so the splitter was not the limit. The loop
bench per squarer at ff_cold gave the least margin at u = -20 uA (56.84
degrees, against 67.7 to 72.0 at u = 0 and +20 uA), where M4 carries most
of the current and the loop's second path, from X through G2, M4, the Ib fold
and IN back to LOOP, is strongest. At ss_hot and (10, +10) uA the fold Nq of
squarer 2 carried 7 uA at 52 uS with 55 fF of its own gates on IF (schematic
operating point). Edits of that extracted netlist, bandwidth
at ss_hot against translinear margin at ff_cold and ff_hot: loop-node MIM
27 um alone 10.06 MHz, 55.82 and 55.88 degrees; Nq/Nqc 1.25/1 alone 9.96 MHz,
59.42 and 59.08; both 10.28 MHz, 58.47 and 58.13, and 55.03 degrees at ss,
125 C, 1.62 V with the MIM low; Nq/Nqc 1.75/1.4 alone 9.91 MHz, 58.49 and
58.28. On the error grid at ff_cold the 1.25/1 folds moved the shape from
0.608 to 0.665 %FS and the 1.75/1.4 folds to 0.633 %FS (codes G = 4), and
the trim at tt found gain code 6 and 5 instead of 4.

4. Nq/Nqc 1.25/1 and the loop-node MIM squares 27 um (7.37 pF at tt
   against 7.65): 10.42 MHz at ss_hot, 14.59 at tt, 15.90 at ss_cold, 19.51
   at ff_cold and 12.76 at ff_hot, translinear margin 58.10 degrees at
   ff_hot (whole sign-off run on the uncommitted change, G = 6). At ss,
   125 C with the passives low the IF sources' units fell to 49.0 mV over
   VDsat (``make crossings``, against 51.1 before): at 1.25/1 the fold's VGS
   at 27 uA at ss_hot is 43 mV above that of 2.5/2, which squeezes the IF
   cascodes at u = +20 uA. Not kept. At 1.5/1 it is 15 mV below.
5. As attempt 4 with Nq/Nqc 1.5/1: 10.43 MHz at ss_hot, 14.60 at tt, 15.90
   at ss_cold, 19.50 at ff_cold and 12.83 at ff_hot, translinear margin
   58.16 degrees at ff_hot, headroom 55.6 mV at ss_hot (whole sign-off run of
   75d90e1's tree, G = 6, OS = 34 from make trim); at the crossings 10.89 to
   18.69 MHz, translinear margin 55.38 degrees at ss, 125 C with the passives
   low and headroom 51.8 mV there (``make crossings``). Kept; the row is met.

What the change costs, from the same runs against those of 7c7fa01's tree:
supply current 0.976 against 0.974 mA at tt (idd; 963.0 against 960.6 uA in
``make supply``, as the servo sets IB slightly higher at G = 6), the offset
sigma estimate 1.50 to 1.66 uA (the Ib fold's line 0.47 to 0.86 uA, Pelgrom
scaling), and the shape at ff_cold 0.608 to 0.678 %FS. The error with the
typical codes fell at its worst corner from 6.42 to 5.95 %FS and the gain
held from 4.83 to 4.57 %, the typical error from 0.64 to 0.59 %FS, and the
ix feedthrough at ff_hot is -41.05 dB.

Output impedance (output_zout, at least 20 Mohm, met)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

The attempts showed that the pfet source needs a gain-boost stage of its own,
which a single common-source stage can not give because the pfet_01v8_lvt
threshold spans 0.2 to 0.7 V over the corners. The row has been met since,
with weak-inversion pfet_01v8 output units and a booster on their cascode
(Output source at its knee, above). Its least figure is 34.7 Mohm at ss_cold
on the extracted core (CI run of c47fe1b).

SIAQ design review
==================

The plan was reviewed before any circuit was drawn, by reading and hand
calculation from the kit's model cards. A second reading of the plan added four
cases. The first transistor-level cut, the revised plan and the design with
its drawn core were reviewed in turn. Each finding is listed below with the
way the design answers it and the row or run that covers it. Rows named here
are rows of signoff/siaq.toml, and their figures are in the README. A fix that
the cells do not show yet is marked open, and its row, where it is missed,
stands in signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 28 9 25 16

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Squarer law in moderate inversion
     - IB = 10 uA at 0.15 V overdrive leaves 0.7 to 1.1 % of shape error after trim and 2 to 3 % of gain drift
     - blocking
     - loop devices well above threshold and IB near 12.5 uA, later replaced by the gain servo (see the gain as the law's curvature, below)
     - error_typical, squarer_shape, squarer_gain_held
   * - Headroom at ss_cold
     - a stacked loop needs 1.6 to 1.7 V, a pfet_01v8 diode sits 0.3 V above ground
     - blocking
     - alternating loop, pfet_01v8 only where it runs at low current density (the splitter mirror fed by an uncascoded nfet, the bias unit, the IB units, the output mirror's sources), lvt cascodes
     - every row at ss_cold, headroom
   * - Mismatch budget
     - offsets and sinks are two to four times full scale, 1 % in one costs 3 to 4 % of full scale
     - blocking
     - every bias current copies one pfet unit (PH); the common-centroid array is not drawn yet (open, see the drawn core below)
     - mismatch_yield (missed, listed)
   * - Splitter matching against bandwidth
     - gate nets of 1 to 11 pF put poles at 0.7 to 7.6 MHz
     - blocking
     - splitter pfet units 28/0.7, sized so that their gate net keeps its pole near 40 MHz at ss_hot
     - bandwidth
   * - Feedback amplifier and a bipolar remainder
     - an amplifier holding the loop node collapses the law, a cascode without standing current cuts off
     - major
     - regulated cascode with a 33 uA standing current sunk at the input and returned at the loop node
     - squarer_zin at u = -20, 0 and +20 uA, error rows
   * - Loop bench and the drawn core
     - a probe between ports that the core joins can not open the drawn loop
     - major
     - siaq_core brings out BRAk, BRBk and BSBk, siaq_top joins them
     - squarer_phase_margin, translinear_phase_margin
   * - Start-up definition
     - a settling row against the product fails a clean start at corners where the product is 5 % off
     - major
     - settling within 1 % of full scale of the settled value, no value beyond 5 % of the product
     - startup
   * - Offset DAC behind the mirror gain
     - 50 nA cells behind a gain of 2 give 100 nA steps
     - major
     - the mirror gain is 2.5, so the cells are 20 nA and the step at IOUT is 50 nA
     - offset_step, offset_range
   * - Bench load and compliance
     - a plain cascode load puts IOUT near 1.45 V
     - minor
     - low-voltage cascode load near 0.85 V, whose pin voltage the benches print
     - idd (vout_min_v, vout_max_v), bw, feedthrough
   * - Supply crossings
     - fast, hot and 1.62 V or slow, cold and 1.98 V are not among the corners
     - minor
     - off-CI crossing runs before the corners close
     - ``make crossings``, figures in the design notes

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 9 24 15

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Return node of the input sources
     - a user returning the 1 Mohm source to VSS loses V_IN / 1 Mohm, about 0.65 uA, on each input, which the trims do not remove
     - major
     - the source current is defined at the pin's typical level and returned there (see the first cut's findings below)
     - error_corners, datasheet
   * - Squarer impedance at full input
     - at u = +20 uA the cascode of a 25 uA standing current carries 5 uA and its impedance triples
     - major
     - zin is measured on all four squarers at u = -20, 0 and +20 uA, and the standing current is 33 uA
     - squarer_zin
   * - Mismatch targets
     - the sinks carry 65 uA, so the plan's 1.2 % sigma comes out near 1.8 %
     - major
     - rebudgeted from measured Pelgrom constants (see mismatch beyond the trim range and the servo's mismatch, below)
     - mismatch_yield, the design notes' budget table
   * - Extracted-core rows
     - rows specified on the extracted core sit in a configuration that simulates schematics
     - major
     - a configuration of kind analog for siaq_core, and the core's layout key in the macro's configuration
     - core_zin, every locked row on the extracted core

Changes made while building
---------------------------

These changes to the plan were checked by simulation of the case that each one
answers, at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Failing case of the plan as written
     - Covered by
   * - The translinear loop closes Ia - Ib = u at the loop node through a sink on X
     - with Ib drawn from X, X sits at VGS1 - VGS3 and M4 has no VDS left (tt, every u)
     - error rows, translinear_phase_margin
   * - Squarer inputs get the net current u_k, not I0 + u_k
     - 40 uA of I0 and 40 uA of sink add supply current and two more matched currents per squarer
     - error rows, supply_current
   * - Output mirror gain of 2.5
     - at gain 2 the loop runs at IBeff = 10 uA and the weak branch falls to 2.5 uA at full input
     - error_typical, supply_current
   * - The output mirror takes SUMP - SUMN before its gain
     - a mirror of gain 2.5 on the pair sums carries 62 uA a side, which caps its output impedance near 1.4 Mohm
     - output_zout (met since, with a weak-inversion source and a booster on its cascode), squarer_shape
   * - A 20 uA current into X of each squarer, and 1.5 pF at the loop node (both replaced later by the matched loop and 7.5 pF)
     - at ff_hot and u = -20 uA the loop sink ran at 10 uA and put the loop node 0.07 V above the input node, so the input cascode left saturation and the translinear loop took the wrong sign
     - squarer_zin, squarer_phase_margin, translinear_phase_margin

Findings on the first transistor-level cut
------------------------------------------

The first cut met the typical error but missed the corner, mismatch and
output-impedance rows. It was reviewed by reading its netlists and by short
single-corner runs of its own benches on a copy. The plan was revised to answer
every finding, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 22 30 9 24 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The gain is the curvature of the squarer's law
     - with IOUT held at 0.85 V the gain reads 0.852 at ss_hot, 1.005 at tt and 1.112 at ff_cold, because the law's coefficient drifts with mobility degradation and moderate inversion
     - blocking
     - a standalone loop bench swept the inversion level at five corners and found no level that holds the coefficient within 1.5 %, so a gain servo sets IB from a replica squarer
     - ``make law``, error_corners, squarer_gain_held
   * - The translinear loop mixes four geometries
     - I0/IB follows the beta of one device, the overdrive of another and the VT of three lengths, about 12 % over corners
     - blocking
     - five identical loop devices, each pair sharing a source node, the ground side held by a flipped voltage follower
     - ``make law`` (I0/IB), squarer_shape
   * - Mismatch beyond the trim range
     - a sample without mismatch misses by 15 %FS at 1.62 V and -40 C, and the estimated offset sigma at IOUT is 3.3 uA against a 1.55 uA range
     - blocking
     - the servo removes the drift, and a budget from measured Pelgrom constants sizes the matched groups against 0.75 uA of offset sigma. The present design reaches about 1.66 uA (Pelgrom estimate). Open, mismatch_yield in signoff/pending
     - mismatch_yield, ``make pelgrom``, ``make budget``
   * - The output source starves
     - at ss_hot with IOUT at 1.25 V the pfet source and its cascode leave saturation, and the output impedance is 0.16 Mohm
     - blocking
     - the output's pfet source runs in weak inversion, so device and cascode both fit in 0.42 V
     - output_zout
   * - Bias copies drift, the pfet reference is in triode at ff_hot
     - uncascoded IB copies read 4.68 to 5.57 uA for 5.0, and the reference's cascode is 262 mV short of saturation at ff_hot
     - major
     - cascoded copies, cascode biases from replicas at VDsat plus 0.1 V
     - headroom, squarer_gain_held
   * - Return node of the input sources
     - a source returned to VSS loses 0.65 uA on each input, 14 %FS at tt with held codes
     - major
     - the source current is defined at the pin's typical level (0.65 V) and returned there in every testbench, and the datasheet gives V_IN's spread and the error it causes
     - error_corners, datasheet
   * - Offset DAC drifts, and its rows were loose
     - the range reads 1.34 uA at ss_hot, steps 44 to 59 nA, held by rows at 1.4 uA and 40 to 60 nA
     - major
     - identical cascoded units copied from one bias unit, rows at 50 +- 5 nA and 1.55 uA at each process's trim condition
     - offset_step, offset_range
   * - Loop sinks and cascodes leave saturation
     - the loop sink is in triode at full input at every corner, and the headroom bench left it out
     - major
     - the matched loop lowers X and drops the extra X current, and the headroom bench counts the loop sinks and also runs at the trimmed codes
     - headroom
   * - The loop bench retypes the top level
     - a wiring change in siaq_top would not reach the phase-margin rows, nor would the drawn loops be opened
     - major
     - siaq_top joins the break pairs of siaq_body, which the loop bench instantiates itself
     - every phase-margin row, on the extracted core too
   * - Load outside the compliance range, start-up at idle codes
     - the load put IOUT at 0.82 to 1.25 V, and start-up never ran the offset DAC
     - minor
     - a load that holds IOUT inside 0.5 to 1.2 V, a row on the grid's pin range, and a start-up case at a code with every DAC bit used
     - iout_pin_low, iout_pin_high, startup

Findings on the revised plan
----------------------------

The revised plan was read once more by hand calculation, with the kit's
mismatch model cards, before the servo and the new output mirror were built.

.. list-table::
   :header-rows: 1
   :widths: 22 30 9 24 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Output gain off by two
     - at ix = iy = 10 uA the pair difference is 4 uA, so a mirror gain of IB/10 uA gives 5 uA for 10 uA
     - major
     - mirror gain k = 2 IB / 10 uA = 2.5
     - error_typical
   * - The servo multiplies replica mismatch
     - the servo holds an excess of 4 uA, so the replica's 0.44 uA of error sigma becomes 11 % of gain sigma
     - blocking
     - planned: replica devices sized for an error sigma of 2.5 % of I_x and drawn in the core's centroid, yield sized at (5 % - D)/2.6. Open: the built replica's error sigma is about 7.6 % of I_x, it is drawn apart from the squarers, and mismatch_yield stands in signoff/pending
     - mismatch_yield, the design notes' mismatch budget
   * - Offset and bandwidth cannot share a pfet_01v8_lvt mirror
     - a 1.2 % ratio on 25 uA needs 171 um^2 a device, 1.9 pF and a 17 MHz pole
     - blocking
     - the pair sums are folded into nfet_01v8 ratios, their DC sources are large cascoded pfet_01v8 devices
     - mismatch_yield, bandwidth
   * - The servo has a second state with IB at zero
     - from a rail the replica's excess stays below I_x and the integrator holds every squarer off
     - major
     - a fixed IB floor from the bias array (6 uA into the servo's diode, 7.5 uA of IB) and a bounded servo part
     - startup from both ends of the servo's range
   * - The supply budget was quiescent
     - at ix = iy = 10 uA matched loops, followers and a servo take the total to about 0.945 mA
     - major
     - a path-by-path budget at full input, with current recovered before the servo was added. The row is still missed, at 0.964 mA. Open, supply_current in signoff/pending
     - supply_current, ``make supply``

Findings on the corners, mismatch and drawn core
------------------------------------------------

The design at commit 2af83cf, with its drawn core, was read by its netlists,
by its layout, by the style of its files and by cases at conditions that the
CI corners do not cover. The readers made short single-corner runs of the
project's benches and plain decks on a copy, and one whole CI run on a fresh
clone, which passed. Most fixes are still open, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 22 30 9 24 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The bias unit drifts against IBIAS
     - XNh, an uncascoded 4/2 copy of the IBIAS diode, sits at 0.349 V against the diode's 0.689 V at ss_cold and at 0.967 V against 0.602 V at ff_hot, so the unit moves by -3.7 and +2.7 % from tt and the gain by +3.54 and -2.66 %
     - blocking
     - a cascode gate on XNr and XNh and a cascoded PH diode. A trial on a copy held that gain term within 0.23 % but moved the whole gain by -4.97 to +4.39 %, because this drift had been cancelling the tracking term. Open, part of error_corners in signoff/pending
     - gain drift table (``make gain-drift``), error_corners, squarer_gain_held
   * - The squarers and the replica see different drain voltages
     - with equal drains the replica tracks the squarer within -0.19 to +0.13 % over the corners, but in the macro M3's VDS spans 0.969 V at ss_cold to 0.483 V at ff_hot and the tracking term reaches -3.4 and +3.5 %
     - blocking
     - one cascode gate VCX on every loop device, output copy and replica device, with M1 and M2 as cascoded diodes, once LOOP and IF have a level that holds at 125 C. The cells have no VCX yet. Open, error_corners and squarer_gain_held in signoff/pending
     - gain drift table, squarer_gain_held, error_corners
   * - Linear feedthrough under mismatch
     - the output copies, the Ib folds, the loop-node sources and the splitter leave about 5.4 %FS of feedthrough sigma a input against the 0.6 %FS that 38 of 40 needs, and in the 40 CI samples the gain code sits on a rail in 21 and the offset code in 13
     - blocking
     - bias-path sources sized for matching, a squarer output or copies with no linear term, a driven splitter, IB reconsidered. Open, mismatch_yield in signoff/pending
     - the design notes' mismatch budget, mismatch_yield
   * - The offset DAC's reference starts slowly
     - OFS carries the gates of 45 pfet units, 5 to 7 pF, pulled down by one 0.28 uA unit, which takes 13 to 16 us and makes up most of the 15.8 us start-up at ss_cold with every DAC bit set
     - major
     - a MIM capacitor from OFS to VSS that starts it low, or a start-up pull. The cells have neither. Open, startup in signoff/pending
     - startup at every corner with every DAC bit set
   * - The servo runs out of range at ss_cold
     - at G = 4 the steering pair gives 74 % of its tail at ss_cold against 44 % at ff_hot, and at G = 15 it reaches the end of its range
     - major
     - floor and tail re-centred so that every corner, code and 3-sigma sample stays within 25 to 75 % of the tail. The cells keep the 6 uA floor and the 2 uA tail. Open, startup in signoff/pending
     - a printed steering share in the start-up or loop bench, not built yet
   * - Supply current
     - 0.964 mA at tt, of which 262 uA go to the fold and loop-node sources that follow IB
     - major
     - a lower IB, and a cascoded Nqc so that the input amplifier loads can drop to 5 uA. Not done. Open, supply_current in signoff/pending
     - supply_current, the design notes' path table
   * - One capacitor sets bandwidth and translinear margin
     - the 7.5 pF at LOOP gives 10.38 MHz at ss_hot, 4 % over the limit, and 53.9 degrees at the crossing with the MIM capacitors low, and the wiring takes 43 % of the bandwidth margin
     - major
     - the loop node sized for the MIM spread with margin on both rows, and wiring kept off it. The wiring stays; 1.5/1 Ib folds give the margin and the node is 7.4 pF: 10.43 MHz at ss_hot, 58.2 degrees at ff_hot, 55.4 at the crossing
     - bandwidth, translinear_phase_margin, ``make crossings``
   * - The drawn core is not common centroid where the circuit needs it
     - one squarer's loop is spread over five rows and M3 sits 101 um from its copy M3o, the servo's diode and replica sit about 450 um from the squarers, and the output mirror's 3/2 units are single units in sequence
     - blocking
     - hand-drawn two-dimensional common-centroid arrays with dummies, one a matched function. Open, the specification's common-centroid requirement stands in signoff/pending under its own key
     - layout views, LVS, every row on the extracted core
   * - Floorplan and wiring
     - 899 x 1215 um with devices on 3.3 % of it and 11.6 pF of wiring, which takes the translinear margin at ff_hot from 62.8 to 56.8 degrees
     - major
     - a hand floorplan near 300 x 300 um with each capacitor beside or over its node. Open, the drawing is 904 x 1217 um (``make layout``). No row of the specification holds the area, so it has no line in signoff/pending
     - the area and wiring capacitance that signoff prints, bandwidth and loop margins on the extracted core
   * - The layout script is a general placer and router
     - scripts/layout_core.py names no device or net of the core, so it carries none of the intent of which device matches which
     - major
     - a script for this core alone, with written-out array maps, placement and routes. Open
     - reading the script
   * - Guard rings and supplies
     - each guard ring and n-well is tied by one contact, and VDD and VSS are single 0.4 um metal3 trunks about 1.1 mm long, 130 to 140 ohm
     - major
     - rings strapped with many contacts, wide supply buses, and one extraction with resistance recorded. Open
     - DRC, LVS, a resistance extraction
   * - The CI corners do not bound the gain error
     - with the codes from typical the error grid on the extracted core gives 7.09 %FS at ff, 125 C, 1.62 V and 5.46 %FS at ss, -40 C, 1.98 V, worse than ff_hot and ss_cold beside them
     - blocking
     - the gain made a ratio that the supply does not move (the two drain-voltage findings above), and the error grid run at both crossings. ``make crossings`` already runs error_held there (6.04 and 7.27 %FS on f6050e2). The gain is open with error_corners in signoff/pending, and the crossing misses of the error grid have no line of their own there
     - ``make crossings`` with the error grid
   * - Documents that do not match the design or the runs
     - the README gave the drawing as 970 x 1182 um and called the groups common centroid, the squarer's comment gave IF as 30 uA, the design notes gave the servo diode as 4/16, the output sources as pfet_01v8_lvt and the replica's follower as a fifth, I_x named three currents, and open items stood three times, at 1.36 and 1.37 uA
     - minor
     - corrected in the README, the design notes, this document and the cells' comments. Failures and attempts moved to their own document, and open items stand only in signoff/pending. The gain DAC's generator, its netlist and the DAC benches now call the DAC's current I_G
     - reading
   * - Bandwidth read at iy = 0 only
     - iy = +10 uA gives 7.03 MHz at ss_hot
     - major
     - iy from -10 to 10 uA in the bench, more standing current, smaller diode and splitter units, then short Ib folds and a 7.4 pF loop node. Met, 10.43 MHz at ss_hot
     - bandwidth
   * - Corner lost to the bandwidth repair
     - ff_cold 4.52 to 5.95 %FS with the 1.5/1 folds, read as an improvement
     - blocking
     - listed in signoff/pending. A fold cascode met it but lacked headroom. Open
     - error_corners, headroom

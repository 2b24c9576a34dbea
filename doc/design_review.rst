SIAQ design review
==================

The plan was reviewed before any circuit was drawn, by reading and hand
calculation from the kit's model cards. A second reading of the plan added four
cases. Each finding is listed below with the way the design answers it and the
row or run that covers it. Rows named here are rows of signoff/siaq.toml, and
their figures are in the README.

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
     - loop devices well above threshold and IB near 12.5 uA, later replaced by the gain servo (finding 11 below)
     - error_typical, squarer_shape, squarer_gain_held
   * - Headroom at ss_cold
     - a stacked loop needs 1.6 to 1.7 V, a pfet_01v8 diode sits 0.3 V above ground
     - blocking
     - alternating loop, pfet_01v8 only in the splitter mirror with its input fed by an uncascoded nfet and lvt cascodes
     - every row at ss_cold, headroom
   * - Mismatch budget
     - offsets and sinks are two to four times full scale, 1 % in one costs 3 to 4 % of full scale
     - blocking
     - every bias current copies one pfet unit, a common-centroid array comes with the layout
     - mismatch_yield (missed, listed)
   * - Splitter matching against bandwidth
     - gate nets of 1 to 11 pF put poles at 0.7 to 7.6 MHz
     - blocking
     - splitter pfets W = 20 um, L = 1 um, the pfet mirror input is a diode node of about 5 kohm
     - bandwidth
   * - Feedback amplifier and a bipolar remainder
     - an amplifier holding the loop node collapses the law, a cascode without standing current cuts off
     - major
     - regulated cascode with a 30 uA standing current sunk at the input and returned at the loop node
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
     - the source current is defined at the pin's typical level and returned there (finding 16 below)
     - error_corners, datasheet
   * - Squarer impedance at full input
     - at u = +20 uA the cascode of a 25 uA standing current carries 5 uA and its impedance triples
     - major
     - zin is measured on all four squarers at u = -20, 0 and +20 uA, and the standing current is 30 uA
     - squarer_zin
   * - Mismatch targets
     - the sinks carry 65 uA, so the plan's 1.2 % sigma comes out near 1.8 %
     - major
     - rebudgeted from measured Pelgrom constants (findings 13 and 22 below)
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
     - output_zout (still open), squarer_shape
   * - A 20 uA current into X of each squarer, and 1.5 pF at the loop node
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
     - the servo removes the drift, and a budget from measured Pelgrom constants sizes every matched group for 0.75 uA of offset sigma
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
     - replica devices sized for an error sigma of 2.5 % of I_x, the replica in the core's centroid, yield sized at (5 % - D)/2.6
     - mismatch_yield, the budget table
   * - Offset and bandwidth cannot share a pfet_01v8_lvt mirror
     - a 1.2 % ratio on 25 uA needs 171 um^2 a device, 1.9 pF and a 17 MHz pole
     - blocking
     - the pair sums are folded into nfet_01v8 ratios, their DC sources are large cascoded pfet_01v8 devices
     - mismatch_yield, bandwidth
   * - The servo has a second state with IB at zero
     - from a rail the replica's excess stays below I_x and the integrator holds every squarer off
     - major
     - a fixed IB floor from the bias array and a bounded servo part
     - startup from both ends of the servo's range
   * - The supply budget was quiescent
     - at ix = iy = 10 uA matched loops, followers and a servo take the total to about 0.945 mA
     - major
     - a path-by-path budget at full input, with current recovered before the servo was added
     - supply_current, ``make supply``

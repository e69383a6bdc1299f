Design review
=============

These tables hold the project's record of the reviews of the plan (*Design
review of the architecture*). Each row gives a finding with its failing case,
its severity, the fix the plan makes and the test or run that covers it. The
library holds the row slices asdly, asswd, asdff, astap, asdcap2 and asdcap3,
the OpenROAD block built from them, and the driver segments asseg_w16,
asseg_w4, asseg_w6 and asseg_w8 with their array. A covering test that is not built yet is
listed in ``signoff/pending`` under the key given in brackets until it runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or run
   * - 1
     - At the slow corner the delay line is longer than a clock period, so the
       sampled word holds two wavefronts and the select logic returns the
       fastest code. The extra segments drop at the corner that needs them.
     - critical
     - The entry gate passes one high phase, the pulse P, for each rise of EN.
       P drives the line and clocks the digitizer, which samples once and
       holds. The lowest set s[i] wins.
     - Two-wavefront and bubble words in ``tests/cases`` for the Icarus bench
       and ``aslew model``, and the extracted detector bench reading the code
       at cycles 1, 2 and 10 after EN at typ and slow. Neither is built yet
       (``plan:detector:netlist``, ``plan:detector:extracted_bench``).
   * - 2
     - A NAND entry gate starts the line inverted, so taking Q on even taps and
       QN on odd taps reads every passed tap as zero. s[19] is then set at
       every corner.
     - major
     - The digitizer takes Q or QN at each tap from the actual polarity, so
       q[i] = 1 means the rising edge of P has passed tap i.
     - The extracted detector bench, checking that q is a clean thermometer
       with q[0] = 1 at every corner it runs. Not built yet
       (``plan:detector:extracted_bench``).
   * - 3
     - signoff's routed check needs a block that uses every row slice, and the
       detector alone has no asstg, asdcap or astap. The kit's decap cells
       added as filler after routing also break M1.b.
     - critical
     - The OpenROAD block holds the detector, asstg chains from the select
       register to the segment data ports, and asdcap and astap slices placed
       before detailed routing.
     - signoff's routed check on the OpenROAD block in every CI run. The block
       holds the delay line, its asswd detectors, astap and asdcap. The
       detector's flops and select logic and the asstg chains join it with
       their cells (``plan:structure:block``).
   * - 4
     - The kit's input pad delays rising and falling edges by very different
       amounts, so a clock taken straight from the pad has a stretched high
       phase. A slow die then reads as typical.
     - major
     - The 500 MHz pad clock is divided by two in an asdff toggle stage. CLK
       runs at 250 MHz with a 2.0 ns high phase, and the stage delay target is
       about 200 ps at typ.
     - The extracted detector bench with the kit's input pad netlist at typ
       and slow, its code compared with the code from an ideal clock. Not
       built yet (``plan:detector:extracted_bench``).
   * - 5
     - With PMOS loads held by the CMFB, each load takes half the tail
       current, so only half of it crosses the termination and the swing is
       half the stated value. The planted tail-cut fault then has no passing
       row to break.
     - major
     - astx is an H-bridge with a top current source set by the CMFB, so the
       whole current crosses the termination.
     - The astx swing row at typ, slow and fast, and the planted astx
       tail-cut fault, which must fail it. Not built yet
       (``plan:bench:astx_swing``, ``plan:fault:astx_tail_cut``).
   * - 6
     - The kit's supply pads join the unbroken core and I/O rings, so a driver
       supply brought in through them becomes the quiet core supply and the
       driver current returns on the LNA's supply. The kit's 30 mA output pad
       also puts its own output stage between asseg and the bond pad.
     - major
     - VDDD, VSSD, the driver outputs and the link pads use
       sg13g2_IOPadAnalog. The core supply uses sg13g2_IOPadVdd and
       sg13g2_IOPadVss.
     - tc1 LVS, which keeps VDDD and VSSD apart from vdd and vss, and the slew
       and bounce benches with the analog pad netlist. Not built yet
       (``plan:bench:tc1_lvs``, ``plan:bench:bounce``).
   * - 7
     - A complementary self-biased receiver needs the sum of both thresholds,
       which exceeds the 1.08 V supply at ss and -40 C. Its trip current
       collapses and a 1 Gb/s bit resolves too late.
     - major
     - The asrx input is an NMOS pair behind a resistive level shift, or a
       common-gate current-mode stage, followed by an inverter.
     - The asrx bench at ss, 1.08 V and -40 C in ``make sim-all``, listed as a
       miss if it fails. Not built yet (``plan:bench:asrx_cold``).
   * - 8
     - With a 1.0 ns half period, the path from the digitizer's falling-edge
       sample through asswd and the OR tree to the select register does not
       fit at the slow corner.
     - major
     - The divided clock gives this path the 2.0 ns low phase of CLK.
     - OpenSTA on the routed OpenROAD block at slow, and the extracted
       detector bench at slow. Neither is built yet
       (``plan:bench:sta_slow``, ``plan:detector:extracted_bench``).
   * - 9
     - The stagger lowers di/dt rather than droop. With decoupling, a driver
       with its stagger shorted still droops less at typ or slow than a good
       driver at fast, so one stored droop bound cannot fail the planted
       fault.
     - critical
     - The bounce report judges peak supply di/dt, seen as the voltage across
       the modelled VDDD and VSSD bond wires, with all four segments forced on,
       at each corner. Droop is a separate row.
     - The planted stagger-short fault, which must fail the di/dt row of the
       bounce report. Not built yet (``plan:fault:stagger_shorted``).
   * - 10
     - The kit's NW.b1 asks far more PWell between NWells on different nets
       than the plan first allowed. The template NWell reaches past the slice
       sides and the VDD edge, so a VDDD well does not fit between core wells
       as first planned.
     - minor
     - ``spec.toml`` gives NW.b1 as the driver-well keep-out, read from the
       kit's rule table, and driver blocks keep it at their edges.
     - The kit's DRC on asseg and on the asseg array. Not built yet
       (``plan:bench:asseg_drc``).

After the first slices
======================

The first two slices and a second reading of the plan found rows 11 to 14.
Rows 12 to 14 came from reading alone and concern parts that are not built
yet, so the rule each one sets stands in the part's row of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or run
   * - 11
     - A slice contact on a rail line merges with a kit cell's contact of the
       next row into a bar that breaks CntB.a1 and CntB.b. The tap tongues
       that avoided it made asswd 2.1 times the area of sg13g2_nor2b_1.
     - major
     - Row slices carry no taps, and astap is the tap cell. The slice pitch is
       one 0.5 µm track.
     - signoff's drc, which places astap on both sides of each cell, and its
       routed check on the block. signoff's abutment item is open for a fault
       of its own arrangement (``aslew:abutment:rows_3.78um``), and
       ``tests/kit_rows.sh`` stands in for it with full kit rows on the
       kit's own lattice above and below each slice. The area rows
       asswd_area and asdly_area of the locked limits.
   * - 12
     - EN rises while CLK is low, and VALID rises one CLK cycle before the
       select register loads the new word, so the driver runs the previous or
       a random selection for a cycle. A bench with EN rising while CLK is
       high does not show it.
     - major
     - VALID is an asdff on inverted CLK with D = E2 and RN = EN, so it rises
       on the edge that loads the new word and clears at once while EN is
       low.
     - Icarus cases with EN rising in each CLK phase, and the extracted
       detector bench. Not built yet (``plan:review:valid_phase``).
   * - 13
     - Slew jumps at each select threshold, so its extremes lie just beside
       the thresholds, while fixed corners can all land inside a band and
       pass.
     - major
     - ``spec.toml`` holds an absolute minimum and maximum slew no more than
       1.6 apart, the thresholds are spaced geometrically, and the threshold
       bench simulates the slew just either side of each crossing.
     - The threshold bench, the crossing nearest typ in CI and all crossings
       in ``make sim-all``. Not built yet (``plan:review:slew_extremes``).
   * - 14
     - An EN low pulse between two falling CLK edges, or any EN low while the
       clock is stopped, is never sampled. No pulse P is made, and VALID
       returns with the old word.
     - major
     - asdff has an asynchronous clear, and EN clears the entry flops, so
       every rise of EN gives a new P.
     - Icarus cases with a one-period EN low pulse, clock running and
       stopped, and the same on the extracted detector. asdff and its clear
       arcs are signed off, and the cases are not built yet
       (``plan:review:short_en_low``).

Review of the tapless template
==============================

The review of the tapless template and the detector changes found rows 15 to
19, by hand calculation, the tools' own behaviour and short runs on stand-in
circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or run
   * - 15
     - Detailed placement on a 0.5 µm site leaves gaps of any width. A one- or
       two-track gap leaves the template wells closer than NW.b, and a well
       island past a gap holds PMOS with no tap.
     - critical
     - No one-track gap, and asdcap in two and three tracks fills every gap
       before detailed routing.
     - signoff's routed check on the OpenROAD block. Its flow
       (``flow/block.tcl``) leaves no one-site gap, which ``check_placement``
       confirms, fills every gap with asdcap2 and asdcap3 before routing, and
       stops on a row that is not covered from end to end.
   * - 16
     - With CLK rising at 0, 4 and 8 ns, EN rising at 1.9 ns gives VALID 6.1
       ns later and EN at 2.1 ns gives it 9.9 ns later. Valid one cycle after
       enable holds only from the rise of P.
     - major
     - Latency is one CLK period from the rise of P, and 1.5 to 2.5 periods
       from the rise of EN.
     - Icarus cases and the extracted detector bench with EN rising in each
       CLK phase, checking both latencies. Not built yet
       (``plan:review:latency``).
   * - 17
     - One code serves both edges, but the rise follows the PMOS and the fall
       the NMOS. At sf and 1.2 V one code holds a band spread of 1.50, and the
       best thresholds leave a worst band of 1.61 over 45 points.
     - major
     - The threshold bench runs every process corner, judges rise and fall
       separately and lists the corners that one code cannot hold. The line
       tracks the driver's operating point.
     - The threshold bench in CI and in ``make sim-all``, with its list of
       misses. Not built yet (``plan:review:rise_fall_bands``).
   * - 18
     - At ff, 1.32 V and -40 C the pad crosses 20% three times as the pad
       capacitance rings with the bond wire, so the 20% to 80% time depends
       on the crossing chosen.
     - major
     - Slew is measured at the load on the board side, from the last 20%
       crossing to the first 80% crossing, with an overshoot row.
     - The slew bench's measurement in ``benches/slew_measure.py`` with the
       tests ``slew_measure`` and ``slew_hand_check``, and the hand check on
       one edge in ``make sim CORNER=typ`` (*Segmented driver*, Hand check).
   * - 19
     - OpenROAD's tapcell puts the first tap at the distance in R0 rows and at
       twice the distance in MX rows, so with -distance 36 the first 16 µm of
       a row lie more than 20 µm from a tie.
     - minor
     - Every row end lies within 18 µm of an astap.
     - The block flow, which checks every row's taps after tapcell and fails
       when a point lies farther than 18 µm from an astap, and signoff's
       routed check, whose DRC runs the kit's LU.a rule on the block.

Review of the driver and the link
=================================

The review of the driver's supplies, the receiver and the link's common mode
found rows 20 to 24, by hand calculation and short ngspice runs on stand-in
circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or run
   * - 20
     - A common-gate nmos receiver input with its source at the line's 0.6 V
       common mode needs its gate at 1.17 V for 1 µA/µm at ss and -40 C,
       above the 1.08 V supply.
     - major
     - asrx is an nmos pair behind a resistive level shift that lifts the
       gates' common mode to about 0.8 V, so the gates see 0.6 of the line
       swing.
     - The asrx bench at ss, 1.08 V and -40 C. Not built yet
       (``plan:bench:asrx_cold``).
   * - 21
     - The driver nmos bodies and their ptap guard ring sit on the substrate,
       tied to the quiet VSS, so VSSD bounce couples into VSS through the
       drain and well junctions. A VDD ripple row measured against on-chip
       VSS sees none of it.
     - major
     - The bounce report gives the quiet VDD and VSS ripple, each against
       board ground behind its own bond wire, with the extracted guard rings
       and substrate ties in the bench, each against a stored bound.
     - The slew bench (``make sim``) reports both ripples against board
       ground on the extracted ``asseg_array``, whose guard rings and nmos
       bodies are on VSS. The stored bounds and the bounce report with all
       segments forced on are not built yet (``plan:bench:bounce``).
   * - 22
     - With an ideal board supply the on-chip VDDD droop is the VDDD wire's
       L di/dt plus its IR drop, so a droop row sized by decoupling judges the
       same figure twice.
     - minor
     - The droop row is dropped. The di/dt row stays, and the quiet-supply
       rows size the decoupling.
     - The slew bench prints the peak voltage across the VDDD and VSSD wires
       for each setting. The bounce report's di/dt row and the stagger-short
       fault are not built yet (``plan:bench:bounce``,
       ``plan:fault:stagger_shorted``).
   * - 23
     - The plan measured slew at the pad in one place and at the load in
       another, and put the asstg chains between the select register and
       the segments, while the stagger belongs on the data input.
     - minor
     - Slew is measured at the load on the board side, and asstg delays the
       segments' data input D.
     - The slew bench measures at the load (``make sim``). asstg and its
       place on D are not built yet (``plan:cell:asstg``,
       ``plan:structure:asseg_array``).
   * - 24
     - A plain resistive divider cannot hold the link's common mode at a
       fixed 0.6 V over the supply corners.
     - minor
     - The common mode is half the driver supply with a tolerance, and the
       top source's headroom at slow is 0.44 V.
     - The astx swing and common-mode rows at typ, slow and fast. Not built
       yet (``plan:bench:astx_swing``).

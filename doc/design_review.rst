Design review
=============

This table holds the project's record of the design review of the plan
(*aslew architecture*, Design review). It has one row for each of the ten
findings, with the failing case, its severity, the fix the plan makes and the
test or run that covers it. The project is at its first step. Only two row
slices, asdly (the delay inverter) and asswd (the switching detector), are
drawn, and they are checked with the kit's DRC and LVS and with signoff. No
covering test in the table is built yet. Each one is listed in
``signoff/pending`` under the key given in brackets until it runs.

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
     - signoff's routed check on the OpenROAD block in every CI run. Not built
       yet (``aslew:routed``, ``plan:structure:block``).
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

Second review
=============

A second review of the plan found three cases by reading. Each concerns a part
that is not built yet, so none was simulated. The rule each one sets is written
into the part's row in ``signoff/pending`` and stands until the part and its
test are built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 1
     - When EN rises while CLK is low, VALID as defined rises one CLK cycle
       before the select register loads the new code, so the driver runs the
       previous or a random selection for that cycle. A bench with EN rising
       while CLK is high does not show it.
     - VALID rises on the CLK edge that loads the select register after P
       falls, and is cleared directly while EN is low. The detector bench
       raises EN in both phases of CLK.
     - Not built yet (``plan:review:valid_phase``).
   * - 2
     - Slew jumps at each select threshold, so its extremes lie just beside the
       thresholds, inside the allowed range, while fixed corners can all land
       in the middle of a code band and pass.
     - ``spec.toml`` holds an absolute minimum and maximum slew no more than
       1.6 apart. Every corner is judged against them, together with points
       just either side of each threshold, reached by sweeping supply and
       temperature between corners.
     - Not built yet (``plan:review:slew_extremes``).
   * - 3
     - An EN low pulse shorter than the gap between two falling CLK edges, or
       any EN low while the clock is stopped, is never sampled. No pulse P is
       made, and VALID returns with the old code.
     - The entry flops are an asdff variant with asynchronous clear, held
       clear while EN is low, so every rise of EN produces a pulse P.
     - Not built yet (``plan:review:short_en_low``, ``plan:cell:asdff_clear``).

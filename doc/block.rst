Routed block
============

The routed block shows that the row slices place and route with OpenROAD on
the ``aslew_slice`` site, and that the result passes the kit's DRC and LVS.
It holds the detector's delay line of 20 asdly stages, the digitizer's 20
asdff on the taps and the 19 asswd switching detectors on the digitizer's
word. OpenROAD adds astap and fills every gap with asdcap2 and asdcap3, so the
block uses every row slice of the library. The entry gate, the select logic
and the asstg chains join it when those cells are drawn.

Netlist
-------

``structures/block.v`` is the structural netlist of module ``block``. Stage 0
takes P on A, and each further stage takes Y of the stage before it.
Flip-flop ``digitizer_i`` takes T of ``stage_i`` on D and P on CLK, as the
digitizer will be clocked, so it samples the taps at the falling edge of P.
Every stage inverts, so ``digitizer_i`` gives its Q to the word for even i and
its QN for odd i, and a bit of the word is 1 once the rising edge of P has
passed its tap and reached the flop's D a setup time before P falls. Detector
``detector_i`` takes bit i of the word on A and bit i + 1 on B.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Net
   * - P
     - input
     - A of ``stage_0`` and CLK of every ``digitizer_i``
   * - RN
     - input
     - RN of every ``digitizer_i``
   * - LINE_END
     - output
     - Y of ``stage_19``
   * - S[18:0]
     - output
     - S of ``detector_0`` to ``detector_18``
   * - VDD, VSS
     - supply
     - TopMetal1 straps across the rows, joined to the Metal1 rails

Building
--------

``make block`` builds the slices and the Liberty files and then runs four steps. It removes
``build/block/`` first, and writes nothing outside it.

#. ``openroad -exit -no_init flow/block.tcl`` places and routes the block. The
   script reads its paths and thread count from the environment variables
   ``SPEC``, ``SLICES``, ``NETLIST``, ``RUN`` and ``THREADS``, which the
   Makefile sets.
#. ``flow/block_gds.py``, run with ``$PYTHON_EXE``, streams the routed DEF with
   KLayout and the kit's layer map, and places the slices' own GDS cells in
   it. It writes to a temporary name and renames, so a failed run leaves no
   GDS.
#. The kit's ``run_drc.py --antenna_only``, run with ``$PYTHON_EXE``, runs
   the kit's antenna deck on ``6_final.gds`` with as many threads as the
   Makefile's ``JOBS``, and ``flow/antenna_report.py`` reads its report and
   log.
#. ``openroad -exit -no_init flow/block_sta.tcl`` extracts the routed wires
   and reports the block's timing with the fast Liberty and
   ``structures/block.sdc``. It reads ``RUN``, ``LIBERTY`` and ``SDC`` from
   the environment.

Any error stops the run with a non-zero exit. ``make block`` prints
``build/block/summary.txt`` and ``build/block/timing.txt`` at the end.

.. list-table::
   :header-rows: 1

   * - File in ``build/block/``
     - Contents
   * - ``6_final.odb``, ``6_final.def``
     - the placed and routed block
   * - ``6_final.gds``
     - the block with top cell ``block``, the slices as cell references
   * - ``summary.txt``
     - core area, instances of each cell, wire length, antenna results and
       wall time
   * - ``flow.log``
     - the OpenROAD log
   * - ``openroad.txt``
     - OpenROAD's output, which holds the log and the script's error message
   * - ``wire_length.txt``
     - OpenROAD's wire length of each signal net
   * - ``route_drc.rpt``
     - the detailed router's violations, empty when there are none
   * - ``antenna.rpt``
     - the report of ``check_antennas``
   * - ``antenna/``
     - the kit antenna deck's report ``6_final_block_antenna.lyrdb``, its
       log and the output of ``run_drc.py``
   * - ``antenna_deck.txt``
     - the violations that ``flow/antenna_report.py`` read from the report
   * - ``6_final.spef``
     - the routed wires' parasitics from OpenROAD's ``extract_parasitics``
   * - ``hold.rpt``, ``setup.rpt``
     - the five worst paths of each path group for hold and for setup at fast
   * - ``timing.txt``
     - the worst hold and setup slack
   * - ``timing.log``
     - the log of the timing step

Flow
----

The script reads the site, the slice pitch and height, the rail width, the
track grid and the tap distances from ``[template]`` in ``spec.toml``.

Floorplan
   The core is sized for a utilisation of 0.5 before taps and fillers, in
   rows of the ``aslew_slice`` site. Its lower left corner lies on the track
   grid, one row height above the die edge and 2.5 µm in from it.

Tracks
   Metal2 and Metal4 have vertical tracks at a pitch of 0.5 µm with an offset
   of 0.25 µm, and Metal1, Metal3 and Metal5 have horizontal tracks at a pitch
   of 0.42 µm with an offset of 0. The tracks of the other direction on each
   layer follow the same grid. TopMetal1 and TopMetal2 keep the tech LEF's
   tracks. Signals are routed on Metal2 to Metal5, and Metal1 holds only the
   rails and the slices' pins.

Taps
   ``tapcell`` places astap with a distance of 18 µm, and astap is also its
   endcap, because tapcell staggers taps between rows and leaves some rows
   with no tap near an end. After placement the script checks every row
   against ``tap_distance`` and ``tap_row_end`` and stops on a row that breaks
   either.

Power grid
   ``pdngen`` follows the Metal1 rails with 0.44 µm stripes and joins them
   with vertical TopMetal1 straps across all rows, 2.2 µm wide as in the
   kit's OpenROAD platform. The first strap is VSS, with its centre 3 µm in
   from the core's left edge, and VDD and VSS follow in turn every 6 µm, so
   each net has a strap every 12 µm. A via stack from Via1 to TopVia1 joins
   each strap to every rail of its net. The straps are the block's VDD and
   VSS pins. A stack's Metal2 pad reaches 0.145 µm from the rail line, so a
   row slice under a strap passes the kit's 0.21 µm Metal2 space only if it
   keeps its Metal2 at least 0.355 µm from each rail line.

Pins
   ``place_pins`` may use Metal3 on the left and right edges and Metal2 at
   the top and bottom. In the run below all 22 signal pins are on Metal3.

Placement
   The script reads the typ Liberty that ``make lib`` builds, but global
   placement is not timing driven. Detailed placement leaves no one-site gap. This OpenROAD does so by
   itself when the library has no one-site spacer, and its
   ``-disallow_one_site_gaps`` option only warns that it is deprecated.
   ``check_placement`` confirms it. ``filler_placement`` then fills every gap
   with asdcap2 and asdcap3 before routing, and the script checks that every
   row is covered from end to end.

Routing
   Global routing runs at most 50 congestion iterations. Detailed routing
   runs with ``-or_seed 1``, at most 64 iterations, and as many threads as
   ``nproc`` reports. The script stops if a violation remains or an
   instance's supply pin is on no net.

Antennas
   After routing the script checks that every input pin of a placed cell has
   an antenna model in its LEF, since ``check_antennas`` passes a net with no
   gate area on it. ``check_antennas`` then judges every net against the
   ratios of the kit's tech LEF, and the script stops if a net breaks one.

Stream
   Routing, pins and labels go on the layers of the kit's ``sg13g2.map``.
   Wires and pins are on datatype 0, pins also on datatype 2, and pin names
   on datatype 25, where the kit's LVS reads labels.

Kit antenna deck
   The kit's deck finds each gate's net in the GDS from GatPoly up through
   TopMetal2, and judges the ratios of its rules Ant.a to Ant.f, the diode
   size of Ant.g and the diode wells of Ant.h and Ant.i. A net that reaches
   more than 0.16 µm² of drain or source Activ counts as protected by a
   diode, and is held to the larger ratios of Ant.e and Ant.f. ``flow/antenna_report.py`` takes
   the rule names from the deck, and fails unless the report is for the top
   cell ``block`` and holds a category for each of them, and unless every
   line of the log is in the deck's format and the log reaches the deck's
   last step. ``make block`` fails on any violation, on a deck, report or log
   that is missing or unreadable, and when ``run_drc.py`` exits with an
   error. The library holds no diode cell, so a violation that needs one
   would stand in ``signoff/pending`` with its net.

Timing
   ``flow/block_sta.tcl`` extracts the routed wires with the kit platform's
   ``rcx_patterns.rules`` from ``$FLOW_HOME/platforms/ihp-sg13g2`` and reads
   the fast Liberty, ff at 1.32 V and -40 °C, the corner where hold is
   tightest. ``structures/block.sdc`` makes P a 4 ns clock whose high phase
   is 2 ns, the detector's measuring pulse. P is also the data that runs down
   the line, so the digitizer's D paths start at P's edges, and RN is an
   input of the same clock. The step fails on a negative hold slack. Setup is
   reported and not judged. A tap that P's rising edge has not reached by its
   falling edge misses setup on purpose, since that is what the detector
   measures.

Results
-------

The figures below come from one run of ``make block`` on 2026-12-20 with
OpenROAD 26Q2 and KLayout 0.30.8, on a machine where ``nproc`` gave 8, so
detailed routing and the antenna deck ran with eight threads. The wall time
is the one that ``summary.txt`` reports, and includes the antenna deck but
not the timing step.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Core
     - 54.00 × 52.92 µm in 14 rows, 2857.7 µm²
   * - Die
     - 59.00 × 60.48 µm
   * - asdly
     - 20
   * - asdff
     - 20
   * - asswd
     - 19
   * - astap
     - 44
   * - asdcap2
     - 54
   * - asdcap3
     - 187
   * - TopMetal1 straps
     - 9
   * - Signal wire length
     - 1625.4 µm
   * - Nets over a ratio in ``check_antennas``
     - 0 of 81
   * - Violations of the kit antenna deck
     - 0 of 31 rules
   * - Wall time
     - 45 s
   * - Worst hold slack at fast
     - 0.217 ns
   * - Worst setup slack at fast
     - -0.672 ns

Every row holds an astap at each end, and no two astap in a row stand more
than 36 µm apart, the limit of ``tap_distance``. The detailed router finished
with no violation. The largest cumulative area ratio in ``antenna.rpt`` is
35.1, on Metal3 of net ``q[11]`` at ``detector_11/A``, against the tech LEF's
200. No net needed a diode, so ``signoff/pending`` holds no antenna row.
The worst hold path at fast is P's falling edge through ``stage_0`` to D of
``digitizer_0``, which the same edge clocks.

Sign-off
--------

``signoff run signoff/aslew.toml --only routed -v`` judges the block. On the
outputs of the run above it passed. It found each of the six row slices in
the GDS as now drawn, matched 1436 devices in LVS and reported no KLayout DRC
violation. It does not check the block's timing, antennas or density, and
``make block`` checks the antennas and hold itself. Nothing checks the
density of the TopMetal1 straps.

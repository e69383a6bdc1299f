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
passed its tap. Detector ``detector_i`` takes bit i of the word on A and bit
i + 1 on B.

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
     - Metal1 rails of every row, joined by Metal4 straps

Building
--------

``make block`` builds the slices and then runs two steps. It removes
``build/block/`` first, and writes nothing outside it.

#. ``openroad -exit -no_init flow/block.tcl`` places and routes the block. The
   script reads its paths and thread count from the environment variables
   ``SPEC``, ``SLICES``, ``NETLIST``, ``RUN`` and ``THREADS``, which the
   Makefile sets.
#. ``flow/block_gds.py``, run with ``$PYTHON_EXE``, streams the routed DEF with
   KLayout and the kit's layer map, and places the slices' own GDS cells in
   it. It writes to a temporary name and renames, so a failed run leaves no
   GDS.

Any error stops the run with a non-zero exit. ``make block`` prints
``build/block/summary.txt`` at the end.

.. list-table::
   :header-rows: 1

   * - File in ``build/block/``
     - Contents
   * - ``6_final.odb``, ``6_final.def``
     - the placed and routed block
   * - ``6_final.gds``
     - the block with top cell ``block``, the slices as cell references
   * - ``summary.txt``
     - core area, instances of each cell, wire length and wall time
   * - ``flow.log``
     - the OpenROAD log
   * - ``wire_length.txt``
     - OpenROAD's wire length of each signal net
   * - ``route_drc.rpt``
     - the detailed router's violations, empty when there are none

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
   with one 0.35 µm Metal4 strap of each net, 0.21 µm apart, over the astap
   endcaps at the left end of the rows. The straps are the block's VDD and
   VSS pins. Straps across the rows would drop via stacks onto the rails over
   any slice, and a stack's Metal2 pad on a rail comes 0.175 µm from the
   Metal2 that asdff runs on the track next to the rail line, where the kit
   asks for 0.21 µm. astap holds no Metal2.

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

Stream
   Routing, pins and labels go on the layers of the kit's ``sg13g2.map``.
   Wires and pins are on datatype 0, pins also on datatype 2, and pin names
   on datatype 25, where the kit's LVS reads labels.

Results
-------

The figures below come from one run of ``make block`` on 2026-12-20 with
OpenROAD 26Q2 and KLayout 0.30.8, on a machine where ``nproc`` gave 8. The
wall time is the one that ``summary.txt`` reports.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Core
     - 49.00 × 49.14 µm in 13 rows, 2407.9 µm²
   * - Die
     - 54.00 × 56.70 µm
   * - asdly
     - 20
   * - asdff
     - 20
   * - asswd
     - 19
   * - astap
     - 41
   * - asdcap2
     - 55
   * - asdcap3
     - 149
   * - Signal wire length
     - 1588.0 µm
   * - Wall time
     - 17 s

Every row holds an astap at each end, and no two astap in a row stand more
than 36 µm apart, the limit of ``tap_distance``. The detailed router finished
with no violation.

Sign-off
--------

``signoff run signoff/aslew.toml --only routed -v`` judges the block. On the
outputs of the run above it passed. It found each of the five row slices in
the GDS as now drawn, matched 370 devices in LVS and reported no KLayout DRC
violation. It does not check the block's timing, antennas or density.

Segmented driver
================

The segmented driver joins four segments at one pad in the array
``asseg_array``. The default segment ``asseg_w16`` is on whenever the driver
is on, and the switchable segments ``asseg_w4``, ``asseg_w6`` and ``asseg_w8``
add their fingers by code. The slew bench drives the array with a forced
code into the kit's analog pad, its bond wire and the board, and gives the
datasheet below.

Segment block
-------------

``asseg_w<N>`` is one segment of N unit output fingers. PAD follows D while
EN is high and floats while EN is low. The weights are ``segment.weights`` in
``spec.toml``, the default segment first.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Use
   * - D, EN
     - input
     - Metal2, in the left margin
     - from core logic on VDD
   * - PAD
     - three-state output
     - Metal4 trunk through the whole height
     - to ``pad`` of ``sg13g2_IOPadAnalog``
   * - VDDD, VSSD
     - supply
     - Metal3 straps across every row, joined by a Metal4 each in the right margin
     - the driver supply
   * - VSS
     - ground
     - Metal1 rails on the bottom and top edges
     - the substrate and the nmos guard ring

Circuit
~~~~~~~

A unit finger is an nmos of ``segment.unit_width`` (2.0 µm) and a pmos of
``driver.beta`` times that (4.0 µm), both 0.13 µm long. The predriver is an
inverter of EN, a NAND2 of D and EN driving the pmos gates (PG) and a NOR2 of
D and the inverted EN driving the nmos gates (NG), all on VDDD and VSSD. Its
devices are half the unit widths, and each NAND2 and NOR2 input has N/2 of
them, so that every segment's output gates see the same ramp. The NAND2 pulls
up through parallel pmos and down through series nmos, so PG rises faster than
it falls, and the NOR2 is skewed the other way, so that each output device
turns off before the other turns on. The skew drawn now is not quite enough.
In a plain ngspice run of the extracted asseg_w16 at typ with 1 pF on PAD,
NG fell below 0.35 V 6 ps after PG fell below 0.85 V, and on the falling edge
PG rose above 0.85 V 14 ps after NG rose above 0.35 V, so both devices conduct
briefly. ``signoff/pending`` lists this as ``bench:asseg:predriver_overlap``. The inverter has N/8 fingers, rounded up. nmos bodies are the
substrate on VSS and pmos bodies the well on VDDD.

The schematic is ``schematics/asseg.sch``, with the finger counts and widths
as tokens that ``schematics/segment.py`` fills in for each weight from
``spec.toml``. ``schematics/netlist.sh asseg_w16 build/schematics`` writes the
netlist that LVS compares.

Layout
~~~~~~

``aslew segment --weight N -o build/blocks/asseg_wN.gds`` draws the block and
writes its LEF beside it, ``CLASS BLOCK`` with no site. The block is a whole
number of 3.78 µm rows high and 0.5 µm tracks wide. Its devices stand in one
nmos row and one pmos row of islands, from left to right the inverter, the
NOR2, the NAND2 and the output fingers, each island's fingers sharing their
diffusions. The nmos sit under the VSSD strap of row 1 and the pmos over the
VDDD strap of row 2, so every source reaches its strap through Via1 and Via2
in its own column.

Between the rows, the output gates meet poly bars, and NG and PG run on Metal1
lines from the predriver to the last gate. The predriver's gates are contacted
on the far side of each row, where their inputs run on Metal2 lines. D and EN
come down the left margin, where they are pins. Each drain of the output
fingers rises on Metal2 from the nmos to the pmos, meets a Metal3 line in the
free band between the straps of each row it crosses, and these lines meet the
Metal4 trunk of PAD, ``segment.pad_strap_width`` (8 µm) wide, under 10 µm where
the kit's wide-metal spacing rules begin.

A ptap ring to VSS surrounds the nmos and an ntap ring to VDDD the pmos, both
``template.guard_ring_space`` from the devices. The VDDD well keeps NW.b1
(1.8 µm) from any well on another net. On the left and right sides a core row
may bring its well 0.24 µm past its side, so the well keeps 2.04 µm from the
block's sides. Above and below, a core row meets the block's VSS rail with its
own VSS rail, so its well begins 1.75 µm away and the block's well needs only
0.05 µm from its top and bottom edges.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
   * - asseg_w16
     - 35.0 × 15.12
   * - asseg_w4
     - 16.0 × 15.12
   * - asseg_w6
     - 19.5 × 15.12
   * - asseg_w8
     - 22.5 × 15.12
   * - asseg_array
     - 35.0 × 60.48

``tools/segment_array.py`` stacks the four segments in the order of
``spec.toml``, aligned on their right sides, where each has its PAD trunk and
its VDDD and VSSD joins, so these line up through the stack and every segment
shares its VSS rails with the next. The array is flat, with D0 to D3 and EN0
to EN3 labelled by the segment's index. Its netlist, from
``schematics/segment.py --array``, joins the four segment netlists at PAD and
the supplies. ``signoff/asseg_array.toml`` extracts it with wire resistance.

PAD capacitance
~~~~~~~~~~~~~~~

With EN low both output devices of every finger are off, and PAD sees their
drain junctions, the overlap of their gates, which the predriver holds at a
rail, and the wiring. The test ``pad_capacitance`` reckons the junctions from
each drain's area and perimeter in the extracted netlist with the zero-bias
capacitances of the kit's PSP cards (``cjorbot`` per area, ``cjorsti`` and
``cjorgat`` per length), the overlap from their ``lov``, ``toxovo`` and
``epsroxo``, and adds the extracted wiring capacitance on PAD. The typ
Liberty's capacitance must lie within 0.7 to 1.4 of that sum.

.. list-table::
   :header-rows: 1

   * - Cell
     - Junctions (fF)
     - Overlap (fF)
     - Wiring (fF)
     - Liberty (fF)
     - Liberty over the sum
   * - asseg_w16
     - 19.50
     - 28.47
     - 43.43
     - 93.99
     - 1.028
   * - asseg_w4
     - 4.87
     - 7.12
     - 24.43
     - 36.97
     - 1.015
   * - asseg_w6
     - 7.31
     - 10.68
     - 27.48
     - 46.35
     - 1.020
   * - asseg_w8
     - 9.75
     - 14.24
     - 30.70
     - 55.91
     - 1.022

The junctions and the wiring alone give 62.93 fF for asseg_w16, which the
Liberty exceeds by 1.49 times. The gate overlap is the rest.

The test ``segment_keepout`` places asseg_w4 between rows of asdcap2 on every
side, in both flips, and runs the kit's main DRC deck on it with no
violation. With the side columns moved 5 nm towards the block it reports
NW.b1.

Slew bench
----------

``make sim CORNER=typ`` and ``make sim CORNER=slow`` run the bench on
``build/extracted/asseg_array.spice``, which ``signoff extract
signoff/asseg_array.toml asseg_array`` writes. Each code is one ngspice run
with one thread in a folder of its own, ``build/benches/slew-CORNER/codeN``,
and ``JOBS`` runs go at a time, the processors by default. The bench prints
one table, and writes it to ``report.txt`` and the rows of the datasheet to
``rows.rst`` in ``build/benches/slew-CORNER``. A run that ngspice ends with
an error or a warning, or whose waveforms the measurement cannot read, fails
the bench.

.. code-block:: sh

   make sim CORNER=typ
   make sim CORNER=slow JOBS=2 SLEW_NETLIST=build/schematics/asseg_array.spice

``make sim`` calls ``benches/slew.py``.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--corner``
     - ``typ``
     - ``typ`` or ``slow``, the supplies and temperatures of the characterisation
   * - ``--netlist``
     - ``build/extracted/asseg_array.spice``
     - a netlist holding ``asseg_array``, whose ports the bench checks
   * - ``--jobs``
     - the processors
     - ngspice runs at a time
   * - ``--runs``
     - ``build/benches``
     - the folder of ``slew-CORNER``

Codes
~~~~~

.. list-table::
   :header-rows: 1

   * - Code
     - EN high
     - Segments on
     - Output fingers
   * - 0
     - EN0
     - asseg_w16
     - 16
   * - 1
     - EN0, EN1
     - asseg_w16, asseg_w4
     - 20
   * - 2
     - EN0 to EN2
     - asseg_w16, asseg_w4, asseg_w6
     - 26
   * - 3
     - EN0 to EN3
     - all four
     - 34

Circuit
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port of ``asseg_array``
     - Bench connection
   * - D0, D1, D2, D3
     - the one data source, since no stagger cell exists yet
   * - EN0, EN1, EN2, EN3
     - the code, held for the whole run
   * - PAD
     - ``pad`` of the kit's ``sg13g2_IOPadAnalog``, then the signal bond wire to the board capacitance
   * - VDDD, VSSD
     - the driver supply, each through its own bond wire from the board
   * - VSS
     - the quiet VSS, through its own bond wire from the board's ground

The quiet VDD also comes through its own bond wire. The on-chip decoupling
sits between VDDD and VSSD and between VDD and VSS. The decoupling cells are
not drawn yet, so the bench models both as ideal capacitors. The pad's
``vdd`` and ``vss`` join the quiet supply, its ``iovss`` is the board's
ground and its ``iovdd`` is 3.3 V. Every bond wire is the same inductance
with the same resistance in series. ``spec.toml`` holds the values.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - ``load.bond_inductance_nh``
     - 2.0
   * - ``load.bond_resistance_ohm``
     - 0.2
   * - ``load.board_capacitance_pf``
     - 5.0
   * - ``load.data_rate_mbps``
     - 500
   * - ``segment.vddd_decoupling_pf``
     - 100.0
   * - ``segment.vdd_decoupling_pf``
     - 100.0

D rises at 1 ns and then falls, rises and falls again, one bit apart, each
edge 100 ps from rail to rail. The bench measures the second rising and the
second falling edge, each of which follows a whole bit of the other level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sections of the kit's model libraries
     - Driver supply
     - Temperature
   * - typ
     - ``mos_tt`` of ``cornerMOSlv.lib`` and ``cornerMOShv.lib``, ``dio_tt``, ``res_typ``
     - 1.2 V
     - 25 °C
   * - slow
     - ``mos_ss``, ``dio_ss``, ``res_wcs``
     - 1.08 V
     - 125 °C

The pad's netlist in ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench leaves the kit's pad netlist as it is and changes two things
around it.

The kit's netlists name the substrate ``sub!``, which ngspice keeps apart in
each subcircuit instance, so the body of every ``rppd`` floats and the
operating point turns singular. The bench declares ``sub!`` global and ties
it to ground.

The ``dantenna`` diode, of which the pad's ``sg13g2_DCNDiode`` and its
secondary protection are built, uses the model cards ``darea`` and
``dperim``. Their breakdown parameters (``bv`` 11.64 V with ``nbv`` 48.9, and
``bv`` 31.86 V with ``nbv`` 112.1) make ngspice's diode, which matches the
breakdown current ``ibv`` at ``bv`` by moving the breakdown voltage, move it
below zero, to about -24 V and -16 V. From -3 n Vt, about -78 mV, on, the
reverse current then takes the breakdown branch, and it steps there. The
cards' transit time ``tt`` of 700 ns turns that step into a step of stored
charge, and as soon as PAD moves the time step collapses and the run
stalls. The bench sets ``tt`` of both cards to zero with ``altermod`` before
the transient, which leaves their capacitance and their currents as they
are. The cards' notes say that they are designed for the reverse direction,
and the transit time stores charge only in forward bias, which the pad's
diodes do not reach while PAD stays between the rails and a few hundred
millivolts beyond them.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - 20 % to 80 %
     - at the load, on the board side of the signal bond wire; for a rising edge from the last crossing of 20 % to the first crossing of 80 % after D's edge, for a falling edge from the last crossing of 80 % to the first crossing of 20 %
   * - overshoot
     - how far the load passes the rail it moves to, positive beyond the rail
   * - delay
     - from D at 50 % to the load's first crossing of 50 % in the edge's direction
   * - VDDD wire, VSSD wire
     - the greatest voltage across the bond wire of the driver supply
   * - VDD ripple, VSS ripple
     - the greatest difference of the quiet supply on the chip from its level on the board

Each figure covers the time from D's edge to D's next edge or the end of
the run. The thresholds are fractions of the corner's driver supply. An edge
that never reaches its second threshold within that time fails the bench.
The measurement, ``benches/slew_measure.py``, reads ngspice's ``wrdata``
file and names the file and line of any fault in it.

Hand check
----------

At typ the bench checks one edge of each direction by hand. A DC run
measures the on-resistance of code 3 pulling up with D high and pulling down
with D low, once with PAD held at half supply and once at the rail the edge
starts from. The mean of the two is the resistance that a gate's delay
is usually reckoned with, over the first half of its swing. Two further runs
of code 3 follow, one with the driver and one with resistors of those values
in its place, switched by D at its 50 % point. In both, the VDDD and VSSD
bond wires are short, because the droop of VDDD and the bounce of VSSD slow
the transistors more than the resistors. A large decoupling capacitor would
hold VDDD too, but with one of 1 nF or more ngspice's time step collapsed in
the first picosecond of some runs. The ratio of the driver's 20 % to
80 % time to the resistors' must lie between 0.8 and 1.25 for each edge,
which a factor of 2 in either direction cannot.

The test ``slew_hand_check`` runs the bench's circuit with a 20 ohm pull-up
and a 40 ohm pull-down, and compares each edge's 20 % to 80 % time and delay
with the step response of the series RLC of the resistor, the signal wire
and the board capacitance, computed in closed form. Both agree within 5 %.
The two edges' figures differ by a factor of 1.9, so a swapped edge fails
it, and so does a factor of 2. The test ``slew_measure`` runs the
measurement on written waveforms: an edge that crosses 20 % three times,
edges that stop at 79.9 % and 20.1 % and edges that reach 80.1 % and 19.9 %,
both orders of the edges with unequal supply excursions in both orders, and
missing, empty, short, garbled and non-finite inputs.

Datasheet
---------

The figures come from the extracted ``asseg_array`` with wire resistance, on
the commit that added this table. The window's bounds are not in
``spec.toml`` yet, so no figure is judged.

Typ, from ``make sim CORNER=typ``:

.. list-table::
   :header-rows: 1

   * - Code
     - Edge
     - 20 % to 80 % (ps)
     - Overshoot (mV)
     - Delay (ps)
     - VDDD wire (mV)
     - VSSD wire (mV)
     - VDD ripple (mV)
     - VSS ripple (mV)
   * - 0
     - rise
     - 495.6
     - 3
     - 441.7
     - 208
     - 211
     - 84
     - 84
   * - 0
     - fall
     - 433.7
     - 5
     - 429.9
     - 204
     - 187
     - 75
     - 75
   * - 1
     - rise
     - 388.7
     - 6
     - 385.4
     - 239
     - 241
     - 86
     - 86
   * - 1
     - fall
     - 339.3
     - 25
     - 369.5
     - 238
     - 219
     - 77
     - 77
   * - 2
     - rise
     - 301.3
     - 10
     - 318.4
     - 275
     - 276
     - 88
     - 88
   * - 2
     - fall
     - 265.3
     - 65
     - 308.3
     - 277
     - 256
     - 82
     - 81
   * - 3
     - rise
     - 230.1
     - 43
     - 286.2
     - 310
     - 310
     - 94
     - 93
   * - 3
     - fall
     - 201.7
     - 107
     - 280.0
     - 314
     - 292
     - 88
     - 88

Slow, from ``make sim CORNER=slow``:

.. list-table::
   :header-rows: 1

   * - Code
     - Edge
     - 20 % to 80 % (ps)
     - Overshoot (mV)
     - Delay (ps)
     - VDDD wire (mV)
     - VSSD wire (mV)
     - VDD ripple (mV)
     - VSS ripple (mV)
   * - 0
     - rise
     - 747.2
     - -10
     - 653.3
     - 129
     - 130
     - 79
     - 79
   * - 0
     - fall
     - 669.8
     - 1
     - 635.3
     - 129
     - 119
     - 79
     - 79
   * - 1
     - rise
     - 603.3
     - 0
     - 554.6
     - 148
     - 149
     - 81
     - 81
   * - 1
     - fall
     - 540.0
     - 2
     - 542.5
     - 150
     - 137
     - 80
     - 80
   * - 2
     - rise
     - 466.3
     - 4
     - 476.5
     - 171
     - 172
     - 83
     - 82
   * - 2
     - fall
     - 417.9
     - 11
     - 465.8
     - 174
     - 158
     - 84
     - 84
   * - 3
     - rise
     - 360.2
     - 6
     - 408.1
     - 194
     - 194
     - 85
     - 84
   * - 3
     - fall
     - 325.5
     - 35
     - 399.3
     - 197
     - 179
     - 90
     - 89

From the slow setting (code 0) to the fast one (code 3) the 20 % to 80 %
time falls by a factor of 2.15 for either edge at typ, and by 2.07 for the
rising and 2.06 for the falling edge at slow.

The hand check at typ gave mean on-resistances of code 3 of 47.55 ohm pulling
up and 46.74 ohm pulling down, and ratios of the driver's 20 % to 80 % time to the
resistors' of 0.835 rising and 0.813 falling, inside its band of 0.8 to 1.25.

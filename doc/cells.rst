Cells
=====

The library's slices are drawn by ``aslew slice`` from the symbolic sources in
``cells/``. Each slice has a hand-drawn xschem schematic in ``schematics/``,
which LVS compares, and each slice with logic has a functional Verilog model
in ``verilog/``. All devices are 1.2 V ``sg13_lv_nmos`` and ``sg13_lv_pmos``
with one finger.

Row slices
----------

Every row slice is one row high (3.78 µm) and a whole number of 0.5 µm tracks
wide, on the site ``aslew_slice``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Ports, in schematic order
     - Tracks
     - Width (µm)
   * - asdly
     - Y = !A, the delay inverter with its own load; T = A, the isolation
       inverter that drives the tap flop
     - A, Y, T, VDD, VSS
     - 6
     - 3.0
   * - asswd
     - S = A & !B, the switching detector, built as an inverter on A and a
       NOR2 of its output and B
     - A, B, S, VDD, VSS
     - 5
     - 2.5
   * - astap
     - the tap cell, a ptap to VSS and an ntap to VDD
     - VDD, VSS
     - 2
     - 1.0
   * - asdcap2
     - decoupling capacitor from VDD to VSS, and filler
     - VDD, VSS
     - 2
     - 1.0
   * - asdcap3
     - the same, one track wider
     - VDD, VSS
     - 3
     - 1.5

Pins are Metal1 on the vertical tracks, which lie 0.25 µm in from the left
side and 0.5 µm apart.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Track
     - Horizontal tracks spanned
   * - asdly
     - A
     - v4
     - t3 to t4
   * - asdly
     - Y
     - v5
     - t2 to t7
   * - asdly
     - T
     - v0
     - t2 to t7
   * - asswd
     - A
     - v1
     - t3 to t4
   * - asswd
     - B
     - v4
     - t3 to t5
   * - asswd
     - S
     - v3
     - t3 to t4

Devices
-------

Widths and lengths are in micrometres. The pmos widths of asdly's inverters
are ``[driver] beta`` of ``spec.toml`` times the nmos width, so the delay line
shares the output segments' Wp/Wn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Drain, gate, source
     - nmos W / L
     - pmos W / L
   * - asdly
     - delay inverter
     - Y, A, rail
     - 0.30 / 0.13
     - 0.60 / 0.13
   * - asdly
     - isolation inverter
     - T, Y, rail
     - 0.30 / 0.13
     - 0.60 / 0.13
   * - asdly
     - load capacitor
     - rail, Y, rail
     - 0.56 / 1.00
     - 0.98 / 1.00
   * - asswd
     - inverter
     - AN, A, rail
     - 0.30 / 0.13
     - 0.60 / 0.13
   * - asswd
     - NOR2 on AN and B
     - S, AN or B, rail
     - 0.50 / 0.13, two in parallel
     - 0.98 / 0.13, two in series
   * - asdcap2
     - capacitor
     - open, other rail, own rail
     - 0.56 / 0.22
     - 0.98 / 0.22
   * - asdcap3
     - capacitor
     - open, other rail, own rail
     - 0.56 / 0.72
     - 0.98 / 0.72

The delay inverter keeps the kit's minimum length, as the output segments do,
so that the line tracks their process spread. Its delay comes from the MOS load
capacitor on Y, whose gate length sets the stage delay against the
architecture's target of about 200 ps at typ. The isolation inverter keeps the
flop's changing input capacitance off the line. asdly and asswd keep the
devices of their first, two-pitch drawing. Only their placement and wiring
changed, so the stage delay is unchanged to first order, and the
characterisation measures it.

Stage delay
-----------

The stage delay bench is a line of seven extracted asdly. Stage 0 takes an
ideal ramp of 100 ps from rail to rail and only gives stage 1 a realistic
edge. Stages 1 to 6 each drive the next stage's A from Y. Every T carries the
D input of an extracted ``sg13g2_dfrbp_1``, held quiet with CLK at VSS and
RESET_B at VDD, in place of the tap flop asdff, which is not drawn yet. The
figures belong to stages 3 and 4, which have line stages on both sides.

A delay runs from 50 % of A to 50 % of Y, and rise and fall name the edge of
Y. Each is the mean of stages 3 and 4. The mean stage delay is half the sum
of rise and fall. The code is the 2.0 ns high phase of CLK divided by the
mean stage delay, rounded down. Each row comes from
``python3 benches/bench.py stage --corner`` with the corner of its first
column.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models, supply, temperature
     - Rise (ps)
     - Fall (ps)
     - Mean (ps)
     - Code
   * - typ
     - mos_tt, 1.20 V, 25 °C
     - 201.1
     - 190.2
     - 195.6
     - 10
   * - slow
     - mos_ss, 1.08 V, 125 °C
     - 316.2
     - 300.3
     - 308.3
     - 6
   * - fast
     - mos_ff, 1.32 V, -40 °C
     - 134.7
     - 130.1
     - 132.4
     - 15

At typ the mean stage delay meets the architecture's target of about 200 ps,
and the codes of all three corners lie within its range of 2 to 18. The
line's own edge at the input of stage 4 takes 172 ps rising and 181 ps
falling from 20 % to 80 % at typ. Once asdff is drawn, its D input replaces
the kit flop's as the load on T, and the bench has to run again.

The runner writes the deck, the ngspice log and ``report.txt`` to
``build/benches/stage-<corner>``. A run takes about 110 s of wall time on one
thread. The runner fails and names the deck when ngspice exits with an error,
a measure fails or a value is missing. Both benches read the extracted
netlists in ``build/extracted``, which
``signoff extract signoff/aslew.toml asdly asswd sg13g2_dfrbp_1 sg13g2_nor2b_1 sg13g2_dlygate4sd1_1``
writes.

Area against the kit
--------------------

The area is signoff's size figure, the drawn bounding box, which reaches
0.24 µm past each side and spans 4.39 µm in height with the template's wells,
as the kit's cells do. The locked limit of each logic slice is the kit's
nearest cell with its width rounded up to a whole track. The figures come from
``signoff run signoff/aslew.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (µm²)
     - Kit cell
     - Kit cell width (µm)
     - Limit (µm²)
   * - asswd
     - 13.082
     - sg13g2_nor2b_1
     - 2.40
     - 13.0822
   * - asdly
     - 15.277
     - sg13g2_dlygate4sd1_1
     - 3.84
     - 19.6672

asswd holds 0.46 µm of free Activ room in its five tracks, but four tracks
would leave it 0.04 µm short, so it ends at the kit's width rounded up. asdly
fits six tracks, two fewer than its limit allows.

Comparison with the kit
-----------------------

The comparison bench simulates extracted asswd against the kit's
``sg13g2_nor2b_1`` and extracted asdly against the kit's delay gate
``sg13g2_dlygate4sd1_1``, all in one ngspice run per corner. One ideal ramp of
60 ps from 20 % to 80 % drives the input under test of every cell, and the
other input of a two-input cell sits at the level that lets the edge through.
Every output under test carries 4 fF, so asdly carries 4 fF on both Y and T.

.. list-table::
   :header-rows: 1

   * - aslew arc
     - Kit arc
     - Inputs held
   * - asswd A to S
     - sg13g2_nor2b_1 B_N to Y
     - asswd B and the kit's A at VSS
   * - asswd B to S
     - sg13g2_nor2b_1 A to Y
     - asswd A and the kit's B_N at VDD
   * - asdly A to T
     - sg13g2_dlygate4sd1_1 A to X
     - none
   * - asdly A to Y
     - none
     - none

A delay runs from 50 % of the input to 50 % of the output, and rise and fall
name the edge of the output. Ratios are aslew over kit. Each row comes from
``python3 benches/bench.py compare --corner`` with the corner of its second
column, and the corners are those of the stage delay bench.

.. list-table::
   :header-rows: 1

   * - Arc
     - Corner
     - Rise, aslew (ps)
     - Rise, kit (ps)
     - Rise ratio
     - Fall, aslew (ps)
     - Fall, kit (ps)
     - Fall ratio
   * - asswd A to S
     - typ
     - 111.0
     - 101.7
     - 1.09
     - 88.7
     - 79.6
     - 1.12
   * - asswd A to S
     - slow
     - 165.5
     - 148.9
     - 1.11
     - 129.0
     - 113.5
     - 1.14
   * - asswd B to S
     - typ
     - 68.4
     - 66.9
     - 1.02
     - 51.7
     - 44.5
     - 1.16
   * - asswd B to S
     - slow
     - 96.9
     - 94.5
     - 1.03
     - 69.5
     - 58.0
     - 1.20
   * - asdly A to T
     - typ
     - 242.2
     - 141.1
     - 1.72
     - 251.6
     - 161.8
     - 1.56
   * - asdly A to T
     - slow
     - 384.4
     - 216.4
     - 1.78
     - 381.2
     - 248.4
     - 1.53
   * - asdly A to Y
     - typ
     - 146.9
     -
     -
     - 143.0
     -
     -
   * - asdly A to Y
     - slow
     - 209.0
     -
     -
     - 217.0
     -
     -

Each cell has its own supply. The energy of an output edge is the integral of
that supply's voltage times its current over the 4 ns window that begins
50 ps before the input ramp and holds the whole edge. It leaves out the
charge that the ramp delivers to the cell's input. asdly's Y and T switch in
the same window, so its energy covers both and is named by the edge of T. The
supplies' quiescent currents stay below 1 nA in both runs and add less than
0.01 fJ to a window.

.. list-table::
   :header-rows: 1

   * - Arc
     - Corner
     - Rise, aslew (fJ)
     - Rise, kit (fJ)
     - Rise ratio
     - Fall, aslew (fJ)
     - Fall, kit (fJ)
     - Fall ratio
   * - asswd A to S
     - typ
     - 10.27
     - 11.56
     - 0.89
     - 5.87
     - 7.67
     - 0.77
   * - asswd A to S
     - slow
     - 8.32
     - 9.40
     - 0.88
     - 4.84
     - 6.27
     - 0.77
   * - asswd B to S
     - typ
     - 9.63
     - 10.49
     - 0.92
     - -0.50
     - -0.47
     -
   * - asswd B to S
     - slow
     - 7.81
     - 8.51
     - 0.92
     - -0.26
     - -0.22
     -
   * - asdly A to T
     - typ
     - 20.43
     - 16.92
     - 1.21
     - 18.87
     - 13.94
     - 1.35
   * - asdly A to T
     - slow
     - 15.93
     - 13.79
     - 1.16
     - 14.83
     - 11.31
     - 1.31

A falling output of the B arc takes no charge from VDD in either cell, and
the rising input pushes charge back into VDD through its capacitance to the
supply. Its energy is therefore negative, and the pair has no ratio.

The typ Liberty, interpolated at 60 ps and 4 fF, gives the same asswd delays
within 0.3 ps and the same asdly A to Y delays within 0.2 ps. With the load's
C V² added back to its internal energy for a rising output, it also gives the
asswd energies within 0.01 fJ. This compares the bench with the separate runs
of ``aslew char``.

The area here is the LEF width times the row height of 3.78 µm. It is
smaller than signoff's drawn bounding box in "Area against the kit", which
includes the wells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (µm)
     - Area (µm²)
     - Kit cell
     - Kit width (µm)
     - Kit area (µm²)
     - Ratio
   * - asswd
     - 2.50
     - 9.450
     - sg13g2_nor2b_1
     - 2.40
     - 9.072
     - 1.04
   * - asdly
     - 3.00
     - 11.340
     - sg13g2_dlygate4sd1_1
     - 3.84
     - 14.515
     - 0.78

asswd comes close to sg13g2_nor2b_1 in delay and draws less energy per edge
in a slightly wider cell. asdly is slower than the kit's delay gate on the
same function and draws more energy, because its delay comes from the load
capacitor on Y, which takes charge from VDD on both edges of Y, but it is
the narrower cell.

The runner writes the deck, the ngspice log and ``report.txt`` to
``build/benches/compare-<corner>``, and a run takes about 10 s of wall time
on one thread.

Taps
----

Row slices carry no taps. The kit's cells contact their tap strips on the rail
lines at a 0.48 µm lattice of their own, and a contact of a slice on a rail
line would merge with theirs in the next row into a contact bar that breaks
CntB.a1 and CntB.b. astap is the library's tap cell instead. It holds a ptap
island beside the VSS rail and an ntap island beside the VDD rail, each
contacted one track inside the cell and kept Act_b clear of a kit cell's tap
strip on the rail line. astap stands at most ``tap_distance`` (36 µm) from the
next astap in a row, and within ``tap_row_end`` (18 µm) of each row end, so
that every P+ Activ in an NWell lies within LU.a (20 µm) of an nSD-NWell tie.
``spec.toml`` holds both distances, and aslew refuses values that LU.a does
not allow.

A row of slices may share its rail lines with a row of kit cells, whose tap
strips and implants meet only the slices' rails, implant bands and well.
``tests/kit_rows.sh`` shows it. It places each slice, between two astap and
beside its mirror image, between two full rows of kit cells on their own
lattice, in both orientations, and runs the kit's DRC decks on them. Kit
cells do not belong in a row of slices. On the 0.5 µm site two kit cells in
neighbouring rows stand at offsets off their 0.48 µm lattice, and their own
rail contacts and strips then break CntB.a1, CntB.b and Act.b against each
other.

Decoupling and fill
-------------------

A gap between slices in a row would break the NWell. The template well reaches
0.24 µm past each side, so a one-track gap leaves the wells 0.02 µm apart and a
two-track gap 0.52 µm, both under NW.b. Placement therefore leaves no
one-track gap, and asdcap2 and asdcap3 fill every other gap, so that every row
is one continuous, tapped well. No device fits one track.

asdcap holds one nmos with its gate on VDD and one pmos with its gate on VSS.
They share one gate column, split between the rows, and one contacted
diffusion. The diffusion on the far side of the gate has no contact and ends
Act_c past it, which leaves the longest gate that the width allows. Both sizes
come from ``cells/asdcap.sym`` with the parameter ``tracks``.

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
   * - asdff
     - D flip-flop on the falling edge of CLK, Q = D and QN = !D, with the
       asynchronous active-low clear RN forcing Q low and QN high
     - D, CLK, RN, Q, QN, VDD, VSS
     - 21
     - 10.5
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
   * - asdff
     - QN
     - v0
     - t2 to t7
   * - asdff
     - Q
     - v2
     - t6 to t7
   * - asdff
     - RN
     - v9
     - t3 to t4
   * - asdff
     - D
     - v14
     - t5 to t6
   * - asdff
     - CLK
     - v20
     - t3 to t5

asdff's D and RN also reach the block's router through Metal2 wires of their
own nets, which the LEF lists with their pins.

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
   * - asdff
     - clock inverter CN = !CLK
     - CN, CLK, rail
     - 0.30 / 0.13
     - 0.98 / 0.13
   * - asdff
     - clock buffer CP = !CN
     - CP, CN, rail
     - 0.50 / 0.13
     - 0.60 / 0.13
   * - asdff
     - master pass gate, on while CLK is high
     - MA, CP (nmos) and CN (pmos), D
     - 0.30 / 0.13
     - 0.60 / 0.13
   * - asdff
     - master NAND2, MB = !(MA & RN)
     - MB, MA or RN, rail
     - 0.50 / 0.13, two in series
     - 0.60 / 0.13, two in parallel
   * - asdff
     - master keeper, MA = !MB while CLK is low
     - MA, CN and MB (nmos), CP and MB (pmos), rail
     - 0.30 / 0.13, two in series
     - 0.60 / 0.13, two in series
   * - asdff
     - slave pass gate, on while CLK is low
     - S, CN (nmos) and CP (pmos), MB
     - 0.50 / 0.13
     - 0.60 / 0.13
   * - asdff
     - slave inverter SB = !S
     - SB, S, rail
     - 0.30 / 0.13
     - 0.60 / 0.13
   * - asdff
     - slave keeper, S = !SB while CLK is high and RN is high
     - S, CP, RN and SB (nmos), CN and SB (pmos), rail
     - 0.30 / 0.13, three in series
     - 0.60 / 0.13, two in series
   * - asdff
     - slave clear, S high while RN is low
     - S, RN, VDD
     - none
     - 0.60 / 0.13
   * - asdff
     - output inverters Q = !S and QN = !SB
     - Q or QN, S or SB, rail
     - 0.50 / 0.13
     - 0.98 / 0.13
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

asdff is a static master-slave flop of pass gates with the clock inverted
twice inside the cell. The master is transparent while CLK is high and the
slave while it is low, so Q takes D at the falling edge. RN low holds MB high
through the master NAND2, which the slave passes while CLK is low, and pulls S
high through the slave clear while CLK is high, with the keeper's nmos stack
cut by RN in both phases. The master NAND2 and the slave pass gate carry
0.50 µm nmos, which shortened the least low pulse of CLK at the slow corner
from 0.275 ns to 0.20 ns against 0.30 µm in a simulation of the schematic with
the kit's models. The clock inverter's 0.98 µm pmos and the clock buffer's
0.50 µm nmos drive the clock wiring across the cell. A clock to Q
simulation of extracted netlists at typ, with ramps of 30 ps from rail to rail
and 4 fF, gave 265 ps for Q rising and 311 ps for Q falling on an earlier
layout with 0.60 µm and 0.30 µm there, routed from another seed, and 169 ps
and 229 ps on the present one. The pass-gate input puts the master node behind D while CLK is high,
so D's capacitance is several times that of the kit's flop, which takes D on
a gate. asdly's isolation inverter drives it.

The layout of asdff is written by ``tools/asdff_layout.py``, which holds the
device rows and routes the nets on the slice grid by negotiated congestion,
with Metal1 in the channel between the rows and Metal2 for the long wires.
The device rows need no split gate column. Breaks in a row join the chains of
devices that share no diffusion, and the four gates of S are joined by one
poly bar.

Stage delay
-----------

The stage delay bench is a line of seven extracted asdly. Stage 0 takes an
ideal ramp of 100 ps from rail to rail and only gives stage 1 a realistic
edge. Stages 1 to 6 each drive the next stage's A from Y. Every T carries the
D input of an extracted asdff with CLK and RN at VDD, as the digitizer's
flops stand while P runs down the line, so that their master is transparent
and D sees its whole input capacitance. The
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
     - 201.5
     - 190.4
     - 196.0
     - 10
   * - slow
     - mos_ss, 1.08 V, 125 °C
     - 316.8
     - 300.9
     - 308.9
     - 6
   * - fast
     - mos_ff, 1.32 V, -40 °C
     - 134.8
     - 130.3
     - 132.5
     - 15

At typ the mean stage delay meets the architecture's target of about 200 ps,
and the codes of all three corners lie within its range of 2 to 18. The
line's own edge at the input of stage 4 takes 172 ps rising and 180 ps
falling from 20 % to 80 % at typ. With the kit's flop on T in place of asdff,
an earlier run of the bench gave delays within 0.6 ps of these, as the
isolation inverter keeps the flop's input off the line.

The runner writes the deck, the ngspice log and ``report.txt`` to
``build/benches/stage-<corner>``. A run takes about 120 s of wall time on one
thread. The runner fails and names the deck when ngspice exits with an error,
a measure fails or a value is missing. Both benches read the extracted
netlists in ``build/extracted``, which
``signoff extract signoff/aslew.toml asdly asswd asdff sg13g2_dfrbp_1 sg13g2_nor2b_1 sg13g2_dlygate4sd1_1``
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
   * - asdff
     - 48.202
     - sg13g2_dfrbp_1
     - 13.92
     - 63.5672

asswd holds 0.46 µm of free Activ room in its five tracks, but four tracks
would leave it 0.04 µm short, so it ends at the kit's width rounded up. asdly
fits six tracks, two fewer than its limit allows. asdff's devices fit 20
tracks, and the 21st leaves room right of the last column for the CLK contact
and pin, which reach the gate by poly under CN's Metal1. It is seven tracks
narrower than its limit allows.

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

Comparison with sg13g2_dfrbp_1
------------------------------

The flop bench simulates extracted asdff beside the extracted kit flip-flop
``sg13g2_dfrbp_1`` in one ngspice run per corner, with the ramps and loads of
the comparison above. Every input edge takes 60 ps from 20 % to 80 %, and Q
and QN each carry 4 fF. The kit's flop samples on the rising edge of its CLK,
so its CLK is the inverse of asdff's, and both flops capture on the same
falling edge of asdff's CLK.

.. list-table::
   :header-rows: 1

   * - asdff pin
     - sg13g2_dfrbp_1 pin
     - Drive or load
   * - D
     - D
     - the same source
   * - CLK
     - CLK
     - a 4 ns period with a 2 ns high phase, inverted for the kit's flop
   * - RN
     - RESET_B
     - VDD
   * - Q
     - Q
     - 4 fF
   * - QN
     - Q_N
     - 4 fF

The area is the LEF width times the row height, as in the comparison above.
Clock to Q runs from 50 % of the active clock edge to 50 % of Q with D
settled 1.5 ns before the edge, and rise and fall name the edge of Q. For
setup plus clock to Q, the bench steps D's arrival before the active edge by
5 ps from -100 ps to 400 ps, one transient per step, each arrival measured
from 50 % of D to 50 % of CLK. The setup is the least arrival from which Q
reaches its new rail at every later step and crosses 50 % no more than 10 %
later than with D 1.5 ns early, and the figure adds Q's delay from the clock
edge at that arrival. The energy per cycle is the charge that the flop's own
supply delivers over four whole clock cycles, times the supply voltage and
divided by four, with D toggling 1 ns before each active edge or held low. It
includes the charging of the loads on Q and QN and leaves out the charge that
the sources deliver into D and CLK. Leakage is the mean supply current over
the last 10 µs of a 100 µs transient, times the supply voltage, with asdff's
CLK high and the kit's CLK low, the clear released and Q holding D.

Each row comes from ``python3 benches/bench.py flop --corner`` with the
corner of its second column, on the extracted netlists of both flops. Ratios
are asdff over kit. The runs were made on the layout of asdff that
``tools/asdff_layout.py`` writes now.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - asdff
     - sg13g2_dfrbp_1
     - Ratio
   * - Area (µm²)
     - typ
     - 39.690
     - 52.618
     - 0.75
   * - Clock to Q, Q rising (ps)
     - typ
     - 186.8
     - 184.8
     - 1.01
   * - Clock to Q, Q rising (ps)
     - slow
     - 290.6
     - 281.4
     - 1.03
   * - Clock to Q, Q falling (ps)
     - typ
     - 246.9
     - 184.8
     - 1.34
   * - Clock to Q, Q falling (ps)
     - slow
     - 387.2
     - 285.8
     - 1.35
   * - Setup plus clock to Q, D rising (ps)
     - typ
     - 295.3
     - 366.4
     - 0.81
   * - Setup plus clock to Q, D rising (ps)
     - slow
     - 479.2
     - 588.0
     - 0.81
   * - Setup plus clock to Q, D falling (ps)
     - typ
     - 286.2
     - 349.9
     - 0.82
   * - Setup plus clock to Q, D falling (ps)
     - slow
     - 454.8
     - 559.3
     - 0.81
   * - Energy per cycle, D toggling (fJ)
     - typ
     - 52.32
     - 58.78
     - 0.89
   * - Energy per cycle, D toggling (fJ)
     - slow
     - 42.35
     - 47.69
     - 0.89
   * - Energy per cycle, D still (fJ)
     - typ
     - 23.43
     - 21.46
     - 1.09
   * - Energy per cycle, D still (fJ)
     - slow
     - 19.00
     - 17.51
     - 1.09
   * - Leakage, D low (pW)
     - typ
     - 265.3
     - 429.4
     - 0.62
   * - Leakage, D low (pW)
     - slow
     - 1610.4
     - 2352.4
     - 0.68
   * - Leakage, D high (pW)
     - typ
     - 323.1
     - 524.2
     - 0.62
   * - Leakage, D high (pW)
     - slow
     - 2235.9
     - 2887.5
     - 0.77

The area does not depend on the corner, so only the typ run gives its row.

asdff is a quarter smaller than the kit's flop and leaks a quarter to two
fifths less. Q rises as fast as the kit's Q, and falls a third later. Q falls
when S rises, which the slave pass gate's pmos brings about only once CP has
fallen, two inverter delays after CLK. Its setup is short, so setup plus clock to Q is a fifth shorter than
the kit's. With D still, the two clock inverters and the clock wiring take a
tenth more energy per cycle than the kit's flop.

The bench's clock to Q agrees with the Liberty tables, which signoff's arcs
check simulates again. Interpolated at 60 ps and 4 fF, ``lib/aslew_typ.lib``
gives 186.7 ps rising and 246.8 ps falling, and ``lib/aslew_slow.lib`` 290.6
ps and 387.3 ps, within 0.1 ps of the bench. The setup of the sweep, 90 ps for
D rising and 15 ps for D falling at typ, lies within one step of the Liberty's
91.3 ps and 15.6 ps at 40 ps, which ``char_setup_plain`` checks against a
plain deck. The energy per cycle with D toggling is checked by hand against
the Liberty at typ. Half the energy with D still, 11.7 fJ for the clock edge
that captures nothing, plus the mean internal energy of a Q transition,
30.0 fJ, plus 4 fF charged through 1.2 V, 5.8 fJ, gives 47.5 fJ against the
bench's 52.3 fJ. The rest is the master's switching when D changes, which the
Liberty's arcs do not hold.

The runner writes the deck, the ngspice log, ``report.txt`` and the table's
rows in ``rows.rst`` to ``build/benches/flop-<corner>``. ``make benches``
runs both corners on the extracted netlists below. A run took about 440 s of
wall time on one thread while the characterisation used the other
processors, most of it in the 101 transients of the setup sweep.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--netlist``
     - ``build/extracted/asdff.spice``
     - the netlist of asdff
   * - ``--kit-netlist``
     - ``build/extracted/sg13g2_dfrbp_1.spice``
     - a netlist that holds sg13g2_dfrbp_1
   * - ``--lef``
     - ``build/slices``
     - the folder of ``asdff.lef``

The runner fails and names the deck when ngspice reports an error other than
a step at which Q does not switch, when either flop misses its rail with D
1.5 ns early, or when a sweep fails at its latest step or passes at its
earliest, since it then holds no boundary.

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

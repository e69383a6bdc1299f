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
     - 27
     - 13.5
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

The site ``aslew_slice`` is 0.5 µm wide and the kit's ``CoreSite`` 0.48 µm,
and OpenROAD's detailed placement refuses rows of both in one design with
``DPL-0051 Site widths are not equal``. The slices therefore go in a region
of rows of their own, or into a block that is placed and routed alone, as
``make block`` does, and then placed as a macro with its own LEF.

The Liberty files mark only astap, asdcap2 and asdcap3 ``dont_use``. A
synthesis that reads the kit's Liberty together with aslew's maps every
falling-edge flop with an active-low clear onto asdff, so it must keep the
slices out with ``dfflibmap -dont_use as*`` and ``abc -dont_use as*`` in
Yosys, or ``set_dont_use [get_lib_cells as*]`` in OpenROAD. The
``mixed_synthesis`` test maps such a flop both ways.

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
     - Q
     - v0
     - t6 to t7
   * - asdff
     - QN
     - v3
     - t5 to t6
   * - asdff
     - CLK
     - v8
     - t3 to t4
   * - asdff
     - RN
     - v10
     - t4 to t5
   * - asdff
     - D
     - v15
     - t3 to t4

asdff's D, RN and CLK also reach the block's router through Metal2 wires of
their own nets, which the LEF lists with their pins. Over Q and QN the cell
keeps Metal2 free at one crossing of each pin.

Antenna areas
-------------

Every signal pin in the LEF carries its antenna area in the form of the kit's
cell LEF, so that OpenROAD's ``check_antennas`` and ``repair_antennas`` see the
gates and drains behind it. An input pin has ``ANTENNAGATEAREA`` under
``ANTENNAMODEL OXIDE1``, the area of GatPoly over Activ on its net. An output
pin has ``ANTENNADIFFAREA``, the area of the Activ beside a gate that a
contact of its net reaches. ``aslew slice`` measures both on the shapes it
draws and gives the figure once for each layer of the pin's port, as the kit
does for the D pin of sg13g2_sdfbbp_1, its one pin with Metal2. It refuses
an input that reaches no gate and an output that reaches no contacted
diffusion.

The areas below are those of ``lef/``, written by ``make slices``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Kind
     - Area (µm²)
     - Layers
   * - asdly
     - A
     - gate
     - 0.117
     - Metal1
   * - asdly
     - Y
     - diffusion
     - 0.306
     - Metal1
   * - asdly
     - T
     - diffusion
     - 0.306
     - Metal1
   * - asswd
     - A
     - gate
     - 0.117
     - Metal1
   * - asswd
     - B
     - gate
     - 0.1924
     - Metal1
   * - asswd
     - S
     - diffusion
     - 0.5232
     - Metal1
   * - asdff
     - D
     - gate
     - 0.1092
     - Metal1, Metal2
   * - asdff
     - CLK
     - gate
     - 0.4316
     - Metal1, Metal2
   * - asdff
     - RN
     - gate
     - 0.2964
     - Metal1, Metal2
   * - asdff
     - Q
     - diffusion
     - 0.5032
     - Metal1
   * - asdff
     - QN
     - diffusion
     - 0.5032
     - Metal1

``tests/antenna_areas.sh`` checks them by hand within 1 %. It sums W × L of
every gate on asdff's D, CLK and RN in the netlist of ``schematics/asdff.sch``
and compares the sum with the LEF. For asswd's S it takes the nmos drain
between the AN and B gates, 0.5 µm wide and 2 Cnt_f + Cnt_a long, and the pmos
drain at the end of its row, 0.98 µm wide and Cnt_f + Cnt_a + Cnt_c long.
The same test checks that every signal pin of every LEF in ``lef/`` carries
its area.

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
     - slave clock inverter CM = !CLK
     - CM, CLK, rail
     - 0.30 / 0.13
     - 0.60 / 0.13
   * - asdff
     - clock buffer CP = !CN
     - CP, CN, rail
     - 0.50 / 0.13
     - 0.60 / 0.13
   * - asdff
     - input NAND2, DB = !(D & RN)
     - DB, D or RN, rail
     - 0.42 / 0.13, two in series, RN next to DB
     - 0.42 / 0.13, two in parallel
   * - asdff
     - master pass gate, on while CLK is high
     - MA, CP (nmos) and CN (pmos), DB
     - 0.42 / 0.13
     - 0.42 / 0.13
   * - asdff
     - master inverter MB = !MA
     - MB, MA, rail
     - 0.50 / 0.13
     - 0.60 / 0.13
   * - asdff
     - master keeper, MA = !(MB & RN) while CLK is low
     - MA, MB, RN and CN (nmos from MA), CP and MB (pmos from MA), rail
     - 0.30 / 0.13, three in series
     - 0.42 / 0.13, two in series
   * - asdff
     - master clear, MA high while RN is low
     - MA, RN, VDD
     - none
     - 0.42 / 0.13
   * - asdff
     - slave clocked inverter, S = !MB while CLK is low
     - S, CM and MB (nmos from S), MB and CLK (pmos from S), rail
     - 0.50 / 0.13, two in series
     - 0.84 / 0.13, two in series
   * - asdff
     - slave inverter SB = !S
     - SB, S, rail
     - 0.30 / 0.13
     - 0.60 / 0.13
   * - asdff
     - slave keeper, S = !SB while CLK is high and RN is high
     - S, RN, SB and CLK (nmos from S), CM and SB (pmos from S), rail
     - 0.30 / 0.13, three in series
     - 0.42 / 0.13, two in series
   * - asdff
     - slave clear, S high while RN is low
     - S, RN, VDD
     - none
     - 0.42 / 0.13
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

asdff is a static master-slave flop. The master is transparent while CLK is
high and the slave while it is low, so Q takes D at the falling edge. D meets
only the gates of the input NAND2, whose output DB enters the master through
a pass gate, so the master holds MA = !D and MB = D, and the slave's clocked
inverter makes S = !D for Q = !S. The pass gate and the master keeper take
CN and CP from the clock inverter and the clock buffer. The slave takes CLK
itself on its clocked inverter's pmos and on its keeper's nmos, and CM from a
clock inverter of its own on the other two devices, so that S moves one
inverter delay after CLK at most, and CN, CM and CP need not cross the cell.
RN low holds DB high through the NAND2 and MA high through the master clear
in either phase, so MB is low and the slave's clocked inverter lifts S while
CLK is low. While CLK is high the slave clear lifts S, and RN cuts the nmos
stacks of both keepers in both phases.

The layout of asdff is written by ``tools/asdff_layout.py``, which holds the
device rows and routes the nets on the slice grid by negotiated congestion,
with Metal1 in the channel between the rows and Metal2 for the long wires.
Metal2 keeps to tracks t2 to t7, clear of the Via1 pads that a power grid may
drop on either rail. The output inverters stand at the left, with Q and QN on
strips across the channel, then the slave with its clock inverter, the input
NAND2 and the master, and the master's clock inverters at the right. The
nets of D, RN and CLK each hold a Metal2 wire over their pin long enough for
Metal2's least area, which the block's router reaches by Via2. The gates of S and of SB that stand
beside an output strip are joined to the next gate of their net by poly bars.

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
of rise and fall. The last column is the 2.0 ns high phase of CLK divided by
the mean stage delay, rounded down. This ratio counts the stages that P's edge
passes in 2.0 ns. The digitizer reads fewer, because each tap reaches its flop
through the isolation inverter and must arrive a setup time before P falls.
The project has not yet simulated the digitizer's code. Each row comes from
``python3 benches/bench.py stage --corner`` with the corner of its first
column.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models, supply, temperature
     - Rise (ps)
     - Fall (ps)
     - Mean (ps)
     - 2.0 ns over mean
   * - typ
     - mos_tt, 1.20 V, 25 °C
     - 202.0
     - 191.1
     - 196.5
     - 10
   * - slow
     - mos_ss, 1.08 V, 125 °C
     - 317.7
     - 301.8
     - 309.7
     - 6
   * - fast
     - mos_ff, 1.32 V, -40 °C
     - 135.2
     - 130.7
     - 132.9
     - 15

At typ the mean stage delay meets the architecture's target of about 200 ps,
and at all three corners the ratio lies within 2 to 18, the architecture's
range for the code. The
line's own edge at the input of stage 4 takes 173 ps rising and 181 ps
falling from 20 % to 80 % at typ. The same bench on the asdff that took D
through a pass gate gave delays within 1 ps of these, as the isolation
inverter keeps the flop's input off the line.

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
     - 61.372
     - sg13g2_dfrbp_1
     - 13.92
     - 63.5672

asswd holds 0.46 µm of free Activ room in its five tracks, but four tracks
would leave it 0.04 µm short, so it ends at the kit's width rounded up. asdly
fits six tracks, two fewer than its limit allows. asdff's 36 devices take 51
columns in 27 tracks, one track fewer than its limit allows. Its router needs
the columns, since the long nets between master and slave fill the six
Metal2 tracks that stay clear of the rails.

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
falling edge of asdff's CLK. The deck holds two of each flop, one whose D
rises before the first captured edge and toggles later, and one whose D falls
and then stays low. Each of the four has its own supply and its own D, CLK and
RN sources, so that every source's current belongs to one flop.

.. list-table::
   :header-rows: 1

   * - asdff pin
     - sg13g2_dfrbp_1 pin
     - Drive or load
   * - D
     - D
     - a source of its own, with the same waveform as the other flop's
   * - CLK
     - CLK
     - a source of its own, with a 4 ns period and a 2 ns high phase and then one pulse while its capacitance is measured, inverted for the kit's flop
   * - RN
     - RESET_B
     - a source of its own at VDD, with one low pulse on the flop whose D stays low while its capacitance is measured
   * - Q
     - Q
     - 4 fF
   * - QN
     - Q_N
     - 4 fF
   * - VDD
     - VDD
     - a supply of its own

The area is the LEF width times the row height, as in the comparison above.
Clock to Q runs from 50 % of the active clock edge to 50 % of Q with D
settled 1.5 ns before the edge, and rise and fall name the edge of Q. For
setup plus clock to Q, the bench steps D's arrival before the active edge by
5 ps from -100 ps to 400 ps, one transient per step, each arrival measured
from 50 % of D to 50 % of CLK. The setup is the least arrival from which Q
reaches its new rail at every later step and crosses 50 % no more than 10 %
later than with D 1.5 ns early, and the figure adds Q's delay from the clock
edge at that arrival.

A pin's capacitance follows the definition of ``aslew char`` in
"Characterisation", section "Method". The pin's source swings it to the other
rail and back one nanosecond later. The charge that the source delivers in the 1 ns
from the start of the rising edge and the charge that it takes back in the
1 ns from the start of the falling edge, each divided by the supply, give the
rise and fall capacitances, and the table gives their mean, as the Liberty's
``capacitance`` does. The bench drives the pin with its own 60 ps edges and
holds the other inputs in one state each, where ``aslew char`` uses 40 ps and
takes the greatest over the states of the other inputs. D is measured while
the master is transparent, with asdff's CLK high and the kit's CLK low, and
CLK with D low. RN and RESET_B are measured with D and Q low while the master
is transparent, so that the clear moves no output. Each of these runs on the
flop whose D stays low, and the clear is released except during its own pulse.

The net charge into D per cycle is the integral of the current into D's
source over four whole clock cycles with D held still and the clock running,
divided by four. It is positive when the flop pushes charge into the source.
D is held low from 7.5 ns to 23.5 ns in the flop whose D falls, and held high
from 23.5 ns to 39.5 ns in the flop whose D rises.

The energy per cycle is the energy that the flop's supply and its D, CLK and
RN sources deliver over four whole clock cycles, from 7.5 ns to 23.5 ns,
divided by four, with D toggling 1 ns before each active edge or held low.
The supply's share is the charge that it delivers times the supply voltage.
Each input source's share is the integral of its voltage times the current
that it delivers. The figure includes the charging of the loads on Q and QN.
An ideal source takes back at each falling edge most of what it stored in the
pin's capacitance at the rising edge, so the inputs' share is the energy that
the flop dissipates from its inputs and not the C V² that a CMOS driver of
the pin draws from its own supply, which the pin's capacitance gives.
``report.txt`` lists the supply's and the inputs' shares apart. Leakage is
the mean supply current over the last 10 µs of a 100 µs transient, times the
supply voltage, with asdff's CLK high and the kit's CLK low, the clear
released and Q holding D.

Each row comes from ``python3 benches/bench.py flop --corner`` with the
corner of its second column, on the extracted netlists that ``make benches``
writes, for the asdff that ``tools/asdff_layout.py`` writes now. Ratios are
asdff over kit, and a net charge has no ratio.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - asdff
     - sg13g2_dfrbp_1
     - Ratio
   * - Area (µm²)
     - typ
     - 51.030
     - 52.618
     - 0.97
   * - D capacitance, master transparent (fF)
     - typ
     - 2.24
     - 2.04
     - 1.10
   * - D capacitance, master transparent (fF)
     - slow
     - 2.18
     - 1.99
     - 1.10
   * - CLK capacitance (fF)
     - typ
     - 10.16
     - 3.29
     - 3.09
   * - CLK capacitance (fF)
     - slow
     - 9.97
     - 3.18
     - 3.14
   * - RN or RESET_B capacitance (fF)
     - typ
     - 5.49
     - 5.66
     - 0.97
   * - RN or RESET_B capacitance (fF)
     - slow
     - 5.41
     - 5.51
     - 0.98
   * - Clock to Q, Q rising (ps)
     - typ
     - 187.6
     - 184.8
     - 1.02
   * - Clock to Q, Q rising (ps)
     - slow
     - 293.2
     - 281.4
     - 1.04
   * - Clock to Q, Q falling (ps)
     - typ
     - 162.6
     - 184.8
     - 0.88
   * - Clock to Q, Q falling (ps)
     - slow
     - 251.5
     - 285.8
     - 0.88
   * - Setup plus clock to Q, D rising (ps)
     - typ
     - 378.6
     - 366.4
     - 1.03
   * - Setup plus clock to Q, D rising (ps)
     - slow
     - 619.5
     - 588.0
     - 1.05
   * - Setup plus clock to Q, D falling (ps)
     - typ
     - 397.2
     - 349.9
     - 1.14
   * - Setup plus clock to Q, D falling (ps)
     - slow
     - 628.6
     - 559.3
     - 1.12
   * - Energy per cycle, D toggling (fJ)
     - typ
     - 64.46
     - 60.47
     - 1.07
   * - Energy per cycle, D toggling (fJ)
     - slow
     - 52.79
     - 49.17
     - 1.07
   * - Energy per cycle, D still (fJ)
     - typ
     - 27.59
     - 22.70
     - 1.22
   * - Energy per cycle, D still (fJ)
     - slow
     - 22.94
     - 18.61
     - 1.23
   * - Net charge into D per cycle, D low (fC)
     - typ
     - 0.00
     - 0.00
     - n/a
   * - Net charge into D per cycle, D low (fC)
     - slow
     - 0.00
     - 0.00
     - n/a
   * - Net charge into D per cycle, D high (fC)
     - typ
     - 0.00
     - 0.00
     - n/a
   * - Net charge into D per cycle, D high (fC)
     - slow
     - 0.00
     - 0.00
     - n/a
   * - Leakage, D low (pW)
     - typ
     - 336.7
     - 428.8
     - 0.79
   * - Leakage, D low (pW)
     - slow
     - 1863.5
     - 2352.4
     - 0.79
   * - Leakage, D high (pW)
     - typ
     - 397.6
     - 523.9
     - 0.76
   * - Leakage, D high (pW)
     - slow
     - 2595.4
     - 2887.9
     - 0.90

The area does not depend on the corner, so only the typ run gives its row.

asdff is 3 % smaller than the kit's flop and leaks a quarter less. D meets
only the gates of the input NAND2, so it takes a tenth more capacitance than
the kit's D and pushes no net charge into its source. Q rises within 3 % of
the kit's Q and falls 12 % sooner, because the slave's clocked inverter
takes CLK itself on the pmos that lifts S, and the slave keeper's nmos that
holds S low takes CLK too, so neither waits for the clock inverters. The
setup is longer than the kit's, 175 ps for D rising and 220 ps for D falling
at typ against 165 ps and 150 ps, since D passes the NAND2, the master pass
gate and the master inverter before the slave can take it. Setup plus clock
to Q is therefore 3 % to 14 % longer than the kit's, which
``signoff/pending`` lists as a miss. CLK drives the two clock inverters, two
slave gates and the clock wiring across the 13.5 µm cell, and takes three
times the kit's capacitance. With the inputs' share counted, asdff takes 7 %
more energy per cycle than the kit's flop with D toggling and 22 % more with
D still.

The bench's clock to Q agrees with the Liberty tables, which signoff's arcs
check simulates again. Interpolated at 60 ps and 4 fF, ``lib/aslew_typ.lib``
gives 187.4 ps rising and 162.5 ps falling, and ``lib/aslew_slow.lib`` 293.3
ps and 251.2 ps, within 0.3 ps of the bench. The setup of the sweep lies
within one step of the Liberty's 175.5 ps for D rising and 214.6 ps for D
falling at 40 ps, which ``char_setup_plain`` checks against a plain deck.
The Liberty's capacitances on D and CLK, 2.22 fF and 10.13 fF at typ and
2.16 fF and 9.96 fF at slow, lie within 1 % of the bench's. On RN it gives
6.56 fF at typ and 6.43 fF at slow, the greatest over the states of D and
CLK, which exceeds the bench's value in its one state.

The supply's share of the energy per cycle is checked against the Liberty at
typ by ``tools/power_check.py``, which runs OpenSTA's ``report_power`` on
one asdff with the bench's clock, data and loads. It gives 61.91 fJ with D
toggling and 24.99 fJ with D low, against the supply's 61.36 fJ and 24.96 fJ
in ``report.txt``. The clock pin now holds the energy of the edges that
capture nothing and D the master's switching when it changes, which the
earlier Liberty left out. "Internal energy" in the characterisation page
gives the method.

Three tests under ctest cover the bench's new figures. ``flop_measures``
refuses a log in which a measure of the pin capacitances, the inputs' energy
or the net charge into D is missing, not a number, given twice or reported as
failed. It also runs a deck in which a capacitor on two ideal switches moves
a known charge through each D source once per cycle, 1.2 fC to 4.8 fC in both
directions, and the bench's net charge must return each within 5 %.
``flop_input_capacitance`` compares the Liberty's capacitance on asdff's D
with a hand value, the gate area on D times the oxide capacitance per area,
plus the junctions of the diffusion on D, plus the extracted wiring on D, and
passes when the Liberty value lies within 0.7 to 1.4 of it, as for asdly's A.
The junctions take the kit's zero-bias values, 0.98 fF/µm² of bottom and
0.025 fF/µm of sidewall along STI for the nmos and 0.86 fF/µm² and
0.032 fF/µm for the pmos, and about 0.03 fF/µm along the gate for both.
``pin_capacitance_inputs`` runs the same check on values just inside and
just outside that band and on missing and garbled inputs. For the asdff of
the table, ``flop_input_capacitance`` gives a hand value of 2.70 fF, of which
1.80 fF is gate and 0.90 fF wiring, against 2.22 fF in the Liberty.

The runner writes the deck, the ngspice log, ``report.txt`` and the table's
rows in ``rows.rst`` to ``flop-<corner>`` in the folder that ``--runs``
names. ``make benches`` runs both corners on the extracted netlists below.
The two runs above took 312 s and 282 s of wall time, each on one thread and
side by side, most of it in the 101 transients of the setup sweep.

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
   * - ``--runs``
     - ``build/benches``
     - the folder of each run's folder, for every bench

The runner fails and names the deck when ngspice reports an error other than
a step at which Q does not switch, when a measure is missing from the log,
appears twice or does not read as a finite number, when a pin's source does
not both deliver charge on its rising edge and take it back on its falling
edge, when either flop misses its rail with D 1.5 ns early, or when a sweep
fails at its latest step or passes at its earliest, since it then holds no
boundary.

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

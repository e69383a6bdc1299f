Characterisation
================

``aslew char`` gives the slices their timing and power views. It simulates
the flat netlists that ``signoff extract signoff/aslew.toml`` writes to
``build/extracted``, because signoff's arcs check simulates the same
netlists, and writes one Liberty file per corner. At typ it also writes the
Verilog models, whose specify delays it takes from the Liberty tables it has
just written.

Usage
-----

``make lib`` extracts the cells and runs the three corners. ``make views`` then
copies the Liberty files, the Verilog models and the LEF abstracts into the
committed folders ``lib``, ``verilog`` and ``lef``. signoff's rebuilt check
compares ``lib`` and ``lef`` with what CI builds again.

.. code-block:: sh

   aslew char --corner typ -o build/lib/aslew_typ.lib --verilog build/verilog
   aslew char --corner slow -o build/lib/aslew_slow.lib
   aslew char --corner fast -o build/lib/aslew_fast.lib

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--corner``
     - none
     - a ``[[corner]]`` with a process, supply and temperature, in signoff's configuration or a file that it includes
   * - ``-o``, ``--liberty``
     - none
     - the Liberty file to write
   * - ``--verilog``
     - none
     - a folder for the Verilog models; without it none are written
   * - ``--cells``
     - ``cells/char.toml``
     - thresholds, grid, reference point and cell functions
   * - ``--limits``
     - ``signoff/aslew.toml``
     - signoff's configuration, which holds the fast corner and includes the locked limits with typ and slow
   * - ``--extracted``
     - ``build/extracted``
     - the folder of ``CELL.spice``
   * - ``--lef``
     - ``build/slices`` and ``build/blocks``
     - a folder of ``CELL.lef``, whose size gives the area, given once for each folder; the first that holds the cell's LEF serves
   * - ``--runs``
     - ``build/char``
     - one folder per ngspice run below ``CORNER/CELL``
   * - ``-j``, ``--jobs``
     - the processors, as ``nproc`` counts them
     - ngspice runs at a time, each with one thread

The corner names the kit's ngspice section ``mos_tt``, ``mos_ss`` or
``mos_ff`` of ``cornerMOSlv.lib``. typ is tt at 1.2 V and 25 °C, slow ss at
1.08 V and 125 °C, and fast ff at 1.32 V and -40 °C, the kit's own corners
and the one for hold. The extraction holds capacitance only, so the corners'
``res`` and ``cap`` settings do not change the netlist.

Method
------

Every input edge is a straight ramp from rail to rail. Its 20 % to 80 % time
is the table's input transition. Delays run from 50 % of the input to 50 %
of the output, and output transitions are 20 % to 80 % times, not
extrapolated. The Liberty header states the same.

For each arc, side state and input transition, one ngspice run steps through
every load of the grid. The input rises, and falls one window later. Each
edge's window is long enough for the output to end within 1 % of its rail,
which the run checks. A point whose output has not settled fails the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - delay, transition
     - as above, for the output's rising and falling edge
   * - pin capacitance
     - the charge that the input source delivers over one swing, divided by the supply, at the reference point
   * - internal energy
     - the energy drawn from VDD over an edge's window, less the leakage over that window and, for a rising output, less the load's C V²
   * - leakage
     - the power drawn from VDD at DC in each input state; the cell's figure is the mean

Internal energy
---------------

An edge that switches several outputs draws its energy once, and STA adds
the internal power of every output that switches. A combinational edge that
switches n outputs, as an edge of asdly's A switches Y and T, is run once for
each output with only that output loaded. Each output's table keeps the part
of its run's energy above the energy at the grid's smallest load, and 1/n of
the energy at the smallest load. A flop's clock or clear edge switches Q and
QN together, and its runs load both alike, so each holds half of the energy
that the edge draws beyond the energy of the same edge when it moves nothing.

Input pins carry the edges that switch no output, in ``internal_power``
groups over the input transition, one for each state of the other inputs
that its ``when`` names. A combinational pin has a group only for the states
in which it switches nothing, as asswd's A while B is high. A flop's pins
have a group for every state of the other inputs and the stored bit that the
clear allows. Where the clock's active edge captures a new level, or the
clear clears a 1, the group holds what the same edge draws from the state
with the other stored level, where it moves nothing, and the output tables
leave that part out. A clear's release can't start from a stored 1, so that
group also takes the other state's figure. OpenSTA weighs a ``when`` group
by the probability of its state, taking D and Q as independent, while a flop
whose D toggles every cycle captures a new level at every edge. With the
clock's own energy on the clock pin in every state, the sum holds either way.
A rising input pushes charge back into VDD through its capacitance to the
supply, so some of asswd's and asdff's input ``rise_power`` entries are
negative, down to -4.3 fJ at typ. The sum of each pair is positive, apart
from asswd's B while A is low, whose edges move only the NOR2's gates and sum
to -0.009 fJ.

``tools/power_check.py`` runs ``report_power`` in OpenSTA on one asdff and
one asdly with the typ Liberty, and compares the energy per cycle with the
power bench, ``benches/power.sp.in``, on the extracted netlists. The bench
repeats the flop bench's clock, data and loads over four cycles. The check
fails beyond 10 %, and the ``power_check`` test runs it under ctest.
``power_check_double_count`` runs it on the typ Liberty that the earlier
characteriser wrote, in which each output held the whole energy, and expects
it to fail.

.. list-table::
   :header-rows: 1

   * - Case
     - Liberty in OpenSTA (fJ)
     - Bench (fJ)
     - Ratio
     - Earlier Liberty's ratio
   * - asdff, D toggling
     - 61.91
     - 61.36
     - 1.009
     - 1.350
   * - asdff, D low
     - 24.99
     - 24.95
     - 1.002
     - 0.000
   * - asdly, A toggling
     - 39.63
     - 39.57
     - 1.002
     - 1.709

The figures are energy per 4 ns cycle at typ, with the switching power of
the 4 fF loads, from ``python3 tools/power_check.py`` on the Liberty that
``make lib`` writes now, and from ``power_check_double_count`` for the last
column. The earlier Liberty gave the flop no clock energy with D still.

signoff's arcs check compares each output's rise plus fall energy with the
whole energy of an input pulse, which the shared tables no longer hold, and
still passes them. At typ it gives asdff's Q 18.34 fJ against its own 78 fJ,
a factor of 4.3 beyond its stated 1.35. ``signoff/pending`` lists this as a
row of the tool, and the power check stands in.

Side states
-----------

An arc's side states are the levels of the other inputs that let its input
through to the output. Where an arc has more than one, each table entry and
each pin capacitance takes the greatest value over them, figure by figure.
An arc that is positive in one side state and negative in another is refused,
since no cell needs one yet.

The slices' grid is eight input transitions from 10 ps to 1.28 ns and eight
loads from 0.5 fF to 64 fF, each twice the one before. The reference point of
the Verilog delays and the pin capacitances is 40 ps and 4 fF. The driver
segments have a grid of their own, which "Three-state cells" describes. astap, asdcap2
and asdcap3 have no signal pins, so their entries hold area and leakage
only, with ``dont_use``.

Flip-flops
----------

A cell with a ``flop`` entry in ``cells/char.toml`` is a flip-flop, and
asdff is the library's one. Its outputs are ``IQ`` or ``IQN``, and the entry
names the data pin, the clock with its edge and the clear with its active
level. For every run, the flop first takes its starting state from a clock
pulse of 0.7 ns with ample setup. The pulse is well above the least pulse
width of asdff at the slow corner, which a pulse of 0.3 ns, the first choice,
was not.

.. list-table::
   :header-rows: 1

   * - Table
     - Liberty timing type
     - What is varied
   * - clock to output
     - ``falling_edge``
     - the clock's transition and the output's load, for both edges of each output
   * - clear to output
     - ``clear`` on Q, ``preset`` on QN
     - the clear's transition and the output's load
   * - setup and hold of the data
     - ``setup_falling``, ``hold_falling``
     - the data's and the clock's transitions, for rising and falling data
   * - recovery and removal of the clear
     - ``recovery_falling``, ``removal_falling``
     - the clear's and the clock's transitions, for the clear's release
   * - pulse widths
     - ``min_pulse_width``
     - the transition of the clock's high and low pulses and of the clear's low pulse

Each constraint is searched by bisection over the window of
``[constraints]``, first at the window's top, which must pass, and at its
bottom, which must fail. A boundary outside the window stops the
characterisation. The run at the top gives the output's reference delay. An
offset or width passes when the output reaches 50 % in the direction that the
capture asks for no later than ``push_out_pct`` beyond that reference delay,
and ends within ``settled_pct`` of its rail. A removal passes when the clock
edge is ignored, so the output never crosses 50 % and ends at the cleared
level. An output that ends between its rails in the run at the window's top stops
the characterisation, since the flop has not settled. Elsewhere such a probe
fails, because the bisection closes in on the point where the flop is balanced
and the flop may still be resolving at the end of the window there. Each round of the searches runs in one deck per kind
of constraint, one transient for each search.

A pulse too short for its transitions is cut where its two edges meet, so it
does not reach the rail. The constraint tables have their own input
transitions, four points of the grid from 10 ps to 640 ps.

Pin capacitance is the greatest charge over swing over the states of the
other inputs. Leakage is measured in each input state, with the flop holding
each state that the clear allows, and the ``when`` of each entry names the
inputs and Q. It is the mean supply current over the last 10 µs of a 100 µs
run, because a node between two devices that are both off settles only
through leakage, which takes microseconds.

Every value that a run prints is read strictly. A line that is not a number,
a missing value, a duplicate, or any ngspice line that reports an error or a
failed measure stops the characterisation, and no Liberty file is written.

Three-state cells
-----------------

The driver segments ``asseg_w16``, ``asseg_w4``, ``asseg_w6`` and
``asseg_w8`` are three-state cells. Their entries in ``cells/char.toml``
name the condition that turns the output off, the supply ports and a grid of
their own.

.. code-block:: toml

   [[cell]]
   name = "asseg_w16"
   inputs = ["D", "EN"]
   outputs = { PAD = "D" }
   three_state = { PAD = "!EN" }
   supplies = { VDDD = "vdd", VSSD = "0", VSS = "0" }
   grid = "pad"

``three_state`` maps an output to one input pin, inverted or not, and that
pin may not appear in the output's function. A cell with ``three_state`` has
one output. ``supplies`` maps each supply port to ``"vdd"``, the corner's
supply, or ``"0"``, with exactly one port at ``"vdd"``. A cell without it has
VDD at the supply and VSS at 0. A flop can't have either key. The
characteriser refuses a garbled entry with its file and line.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level in every run
   * - D
     - input
     - driven
   * - EN
     - input
     - driven
   * - PAD
     - output, off while EN is low
     - loaded
   * - VDDD
     - supply
     - the corner's supply
   * - VSSD
     - supply
     - 0
   * - VSS
     - substrate
     - 0

``grid = "pad"`` names the table ``[grids.pad]``, which holds the input
transitions, the loads, the settling time and the reference point in place
of ``[grid]`` and ``[reference]``. The pad grid has the input transitions
40 ps, 160 ps and 640 ps and the loads 0.25 pF, 1 pF, 2 pF, 4 pF and 8 pF,
which reach the bench's load of the pad, its bond wire and the board. The
reference point of the Verilog delays and the pin capacitances is 160 ps and
4 pF. Each edge has 1 ns plus 1.5 ns per pF to settle, 13 ns at 8 pF, where
the slices' 150 ns per pF would make it 1.2 µs, and each run checks that the
output ends within 1 % of its rail, the weakest segment at slow too.

``window_steps = 200`` makes the largest time step each edge's window over
200, and not less than 5 ps, where the slices' runs take 5 ps throughout.
Against 400 steps, in
``aslew char --corner typ`` on a copy of ``cells/char.toml`` that holds only
the segments, the delays moved by less than 1 % and the transitions by at
most 2.1 % or 1.4 ps. The output's internal energy moved by up to 28 fJ,
which is small beside the load's C V² of 11.5 pJ at 8 pF but up to 28 % of
the internal energy itself at the largest loads.

The disable runs take a largest step of 2 ps. The current's fall from nine
tenths to a tenth lasts about 20 ps in the quickest case, and its crossings
are read off a straight line between steps. The deck of
``char_disable_fast`` run with a 2 ps step in place of its own 0.2 ps gave
asseg_w4's transitions at fast within 0.07 ps of its own.

The Liberty file gives each segment ``pg_pin`` groups, with VDDD as
``primary_power``, VSSD as ``primary_ground`` and VSS as ``backup_ground``,
``voltage_map`` entries for the three, and ``related_power_pin`` and
``related_ground_pin`` on every signal pin. The slices keep VDD and VSS out
of their Liberty entries, as before. PAD has ``three_state : "!EN"`` and a
capacitance. Energy is drawn from VDDD.

.. list-table::
   :header-rows: 1

   * - Table
     - Liberty timing type
     - Definition
   * - D to PAD
     - ``combinational``
     - with EN high, as for the slices
   * - EN to PAD, rise and fall
     - ``three_state_enable``, positive unate
     - from 50 % of EN's rise to 50 % of PAD, with D high for the rise table and low for the fall table. PAD starts at the other rail, held there by a conductance of 10 mS that lets go 0.1 ns before EN starts to move.
   * - EN to PAD, rise and fall
     - ``three_state_disable``, negative unate
     - from 50 % of EN's fall until the current that PAD delivers into an ideal source, which holds PAD a tenth of the supply inside the rail that D gives it, has fallen to a tenth of its value before the edge. The rise table is 0 to z, with D low, and the fall table 1 to z. Its transition is the time in which that current falls from nine tenths to a tenth. Neither depends on the load, so every column of a row is the same.
   * - PAD capacitance
     - ``capacitance`` of PAD
     - the charge that a source delivers into PAD over one swing at the reference transition, divided by the supply, with EN low and no load, the greater over D's two levels
   * - leakage
     - ``leakage_power``
     - the power drawn from VDDD at DC in each of the four states of D and EN

The enable's energy on PAD is what the edge draws beyond the same edge when
PAD already stands at D's level, and EN's ``internal_power`` groups, one for
each level of D, hold that quiet enable on the rise and the disable on the
fall. D's group while EN is low holds each edge of D from the steady state
before it, one run for each edge. A node between two devices that are both
off keeps its level from one edge to the next in a fast sequence, but takes
its steady level after a long wait, from which the next edge charges it, and
signoff's arcs check runs each edge from the steady state too. EN's
capacitance is the greater over D's levels of the enable at the reference
point and the disable at the reference transition. D's is the greater over
its runs with EN high and low.

signoff's arcs check simulates the enable as these runs do, with PAD pulled
to the other rail before EN moves. It does not simulate the disable, and
notes ``three_state_disable`` as an entry type that it leaves out, so the
disable tables are the characteriser's own, with the tests below.

Each segment takes 10 ngspice runs at each corner. They are three runs of D
to PAD, one for each input transition, three of the enable, each holding
every load, the quiet enable and the disable at the reference load for both
levels of D, one for the disable delays, one for PAD's capacitance, one for
D's edges while EN is low, and the leakage.

Verilog models
--------------

The typ run writes one model per cell into the ``--verilog`` folder. A
combinational cell's outputs are continuous assignments of its functions, and
every specify delay is the typ table's value at the reference point. Every
module has its supply ports as ``inout`` ports, which the model does not use,
so that a netlist from OpenROAD's ``write_verilog`` compiles with or without
``-include_pwr_gnd``. These are VDD and VSS for the slices and VDDD, VSSD and
VSS for the segments, in the netlist's order. astap, asdcap2 and asdcap3 have
VDD and VSS and nothing else.

A three-state output is ``EN ? D : 1'bz``, so PAD floats while EN is low
and is unknown while EN is unknown. Its specify path from EN has the six
delays of Verilog, 0 to 1, 1 to 0, 0 to z, z to 1, 1 to z and z to 0. The
enable's rise and fall tables give z to 1 and z to 0 and stand for 0 to 1 and
1 to 0, which an edge of EN never gives. The disable's rise table gives 0 to
z and its fall table 1 to z, as OpenSTA reads them.

A flip-flop keeps its state in a user-defined primitive of its own, named
after the cell with ``_state`` and written in the polarity of its clock and
clear. Where the clock, the clear or D is unknown, the primitive keeps a known
state only if every level that the input could have gives the same state.

.. list-table::
   :header-rows: 1

   * - Event
     - State after it
   * - the clock goes from its idle level to x, or from x to its active level
     - unchanged where D equals the state, otherwise x
   * - an active clock edge while the clear is x
     - 0 where D is 0, otherwise x
   * - D is x at an active clock edge
     - x
   * - the clear becomes x
     - unchanged where the state is 0, otherwise x
   * - the clear goes from x to its inactive level
     - unchanged
   * - the notifier changes
     - x, unless the clear is active

Each ``$setuphold``, ``$recrem`` and ``$width`` check toggles the model's
``notifier`` register on a violation, which makes the state unknown until the
next clean capture or clear. The checks name no delayed copies of the inputs,
because Icarus Verilog 12, the version that Debian packages, leaves such copies
undriven and the state unknown.

Icarus Verilog runs no timing checks. The test ``verilog_flop`` therefore
toggles the notifier from its bench where a check would find a violation, and
checks apart from the simulation that every timing check of the model names
the notifier. It runs the bench on ``verilog/asdff.v`` and on the writer's
models of a flop for each clock edge with no clear, a clear active low and a
clear active high. The test ``verilog_netlist`` compiles the models of all
cells with a netlist that holds every cell, once without and once with supply
connections.

Results
-------

These figures are from ``lib/aslew_typ.lib``, ``lib/aslew_slow.lib`` and
``lib/aslew_fast.lib`` as ``aslew char`` wrote them at each corner, at the
slices' reference point of 40 ps and 4 fF, and for constraints at 40 ps on
both pins.

.. list-table::
   :header-rows: 1

   * - Arc
     - typ rise (ps)
     - typ fall (ps)
     - slow rise (ps)
     - slow fall (ps)
     - fast rise (ps)
     - fast fall (ps)
   * - asdly A to Y
     - 138.7
     - 134.7
     - 200.6
     - 208.8
     - 96.9
     - 98.7
   * - asdly A to T
     - 204.8
     - 213.8
     - 325.0
     - 323.8
     - 141.3
     - 144.5
   * - asswd A to S
     - 103.6
     - 81.3
     - 158.7
     - 121.9
     - 71.3
     - 57.3
   * - asswd B to S
     - 61.7
     - 43.0
     - 90.5
     - 60.8
     - 43.1
     - 33.4
   * - asdff CLK to Q
     - 178.9
     - 156.2
     - 284.6
     - 243.9
     - 120.8
     - 101.5
   * - asdff CLK to QN
     - 255.2
     - 273.1
     - 409.7
     - 439.0
     - 162.8
     - 181.7
   * - asdff RN to Q
     -
     - 203.2
     -
     - 318.1
     -
     - 132.8
   * - asdff RN to QN
     - 285.2
     -
     - 455.5
     -
     - 184.4
     -

.. list-table::
   :header-rows: 1

   * - asdff constraint
     - typ, D rising or RN released (ps)
     - typ, D falling (ps)
     - slow, D rising or RN released (ps)
     - slow, D falling (ps)
     - fast, D rising or RN released (ps)
     - fast, D falling (ps)
   * - setup of D
     - 175.5
     - 214.6
     - 298.8
     - 348.9
     - 113.3
     - 136.5
   * - hold of D
     - -52.7
     - -108.9
     - -96.7
     - -171.1
     - -38.1
     - -72.3
   * - recovery of RN
     - 174.3
     -
     - 297.6
     -
     - 113.3
     -
   * - removal of RN
     - -74.7
     -
     - -135.7
     -
     - -49.1
     -

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - typ capacitance (fF)
     - slow capacitance (fF)
     - fast capacitance (fF)
     - typ leakage (pW)
     - slow leakage (pW)
     - fast leakage (pW)
   * - asdly
     - A
     - 2.10
     - 2.05
     - 2.16
     - 284
     - 347
     - 948
   * - asswd
     - A
     - 2.04
     - 1.98
     - 2.10
     - 74
     - 478
     - 115
   * - asswd
     - B
     - 2.85
     - 2.76
     - 2.95
     -
     -
     -
   * - asdff
     - D
     - 2.22
     - 2.16
     - 2.27
     - 374
     - 2001
     - 632
   * - asdff
     - CLK
     - 10.13
     - 9.96
     - 10.37
     -
     -
     -
   * - asdff
     - RN
     - 6.56
     - 6.43
     - 6.70
     -
     -
     -

asdly's leakage hardly rises at slow because most of it is gate current
through its long load devices, which falls with the lower supply, and rises
at fast with the higher one. asdff's leakage is the mean over its states.

The segments' figures are at their reference point of 160 ps and 4 pF. The
disable is the same at every load.

.. list-table::
   :header-rows: 1

   * - Arc
     - typ rise (ps)
     - typ fall (ps)
     - slow rise (ps)
     - slow fall (ps)
     - fast rise (ps)
     - fast fall (ps)
   * - asseg_w16 D to PAD
     - 338.4
     - 321.5
     - 514.0
     - 499.8
     - 231.3
     - 219.6
   * - asseg_w16 EN to PAD, enable
     - 335.5
     - 391.4
     - 503.1
     - 593.8
     - 233.7
     - 276.8
   * - asseg_w16 EN to PAD, disable
     - 157.0
     - 98.4
     - 210.3
     - 132.1
     - 118.2
     - 68.1
   * - asseg_w4 D to PAD
     - 939.6
     - 881.8
     - 1472.7
     - 1424.0
     - 612.9
     - 598.5
   * - asseg_w4 EN to PAD, enable
     - 937.0
     - 928.6
     - 1462.7
     - 1487.8
     - 615.2
     - 639.0
   * - asseg_w4 EN to PAD, disable
     - 132.8
     - 102.0
     - 179.8
     - 137.4
     - 97.6
     - 70.9
   * - asseg_w6 D to PAD
     - 671.9
     - 634.0
     - 1044.8
     - 1015.5
     - 442.7
     - 430.8
   * - asseg_w6 EN to PAD, enable
     - 669.0
     - 696.8
     - 1035.0
     - 1099.7
     - 445.1
     - 482.0
   * - asseg_w6 EN to PAD, disable
     - 149.2
     - 99.9
     - 200.3
     - 135.2
     - 111.2
     - 69.2
   * - asseg_w8 D to PAD
     - 539.1
     - 508.7
     - 833.9
     - 809.0
     - 358.8
     - 346.1
   * - asseg_w8 EN to PAD, enable
     - 536.1
     - 581.6
     - 823.1
     - 908.7
     - 360.9
     - 405.4
   * - asseg_w8 EN to PAD, disable
     - 160.2
     - 99.9
     - 215.5
     - 135.1
     - 120.7
     - 69.2

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - typ capacitance (fF)
     - slow capacitance (fF)
     - fast capacitance (fF)
     - typ leakage (pW)
     - slow leakage (pW)
     - fast leakage (pW)
   * - asseg_w16
     - D
     - 97.06
     - 94.24
     - 101.07
     - 3698
     - 22974
     - 5874
   * -
     - EN
     - 65.35
     - 63.25
     - 67.72
     -
     -
     -
   * -
     - PAD
     - 93.99
     - 95.95
     - 92.57
     -
     -
     -
   * - asseg_w4
     - D
     - 28.19
     - 27.45
     - 29.28
     - 962
     - 6000
     - 1509
   * -
     - EN
     - 23.05
     - 22.44
     - 23.83
     -
     -
     -
   * -
     - PAD
     - 36.97
     - 37.46
     - 36.62
     -
     -
     -
   * - asseg_w6
     - D
     - 39.73
     - 38.69
     - 41.42
     - 1406
     - 8743
     - 2223
   * -
     - EN
     - 29.31
     - 28.49
     - 30.25
     -
     -
     -
   * -
     - PAD
     - 46.35
     - 47.09
     - 45.82
     -
     -
     -
   * - asseg_w8
     - D
     - 50.99
     - 49.56
     - 52.97
     - 1849
     - 11487
     - 2937
   * -
     - EN
     - 35.47
     - 34.45
     - 36.66
     -
     -
     -
   * -
     - PAD
     - 55.91
     - 56.90
     - 55.20
     -
     -
     -

Each corner takes 39 ngspice runs for the combinational cells, the four
segments add 40, and asdff adds 82 runs for its arcs, quiet edges,
capacitances and leakage and 108 constraint searches of about 12 bisection
rounds. With all eight processors
of the development machine, ``make lib`` took 209 s at typ, 205 s at slow
and 194 s at fast. The wall time of a clean-clone run of ``.ci/run`` on two
processors is in its log after ``aslew char``. The segments alone, from a copy of
``cells/char.toml`` that holds only them, took 81 s at typ and 74 s at slow
with ``-j 2`` on the development machine while other work ran beside it.

Checks
------

signoff's liberty and arcs checks simulate the tables, pin capacitances,
leakage and energy again at the three corners. The tests below run under
ctest.

.. list-table::
   :header-rows: 1

   * - Test
     - What it compares
   * - ``char_input_capacitance``
     - asdly's capacitance on A against the gate area on A times the kit's oxide capacitance per area, plus the extracted wiring on A; the Liberty value must lie within 0.7 to 1.4 of it
   * - ``char_delay_plain``
     - asdly's A to Y delays and transitions at 1.28 ns and 0.5 fF against a plain ngspice deck written apart from the characteriser, within 3 % or 2 ps, where rise and fall differ by more than that
   * - ``char_setup_plain``
     - asdff's setup time of D against the falling CLK at 40 ps on both, for rising and falling D, against a plain ngspice deck that steps D's arrival by 5 ps; each must agree with the Liberty value within one step plus the search's resolution
   * - ``char_disable_plain``
     - asseg_w4's disable from EN at 160 ps, 0 to z and 1 to z, against a plain ngspice deck that holds PAD by a source and writes its current, from which the check finds the fall to a tenth and from nine tenths to a tenth itself; each delay must agree with the Liberty value within 3 % or 2 ps, where the two differ by more than that, and each transition within 5 % or 2 ps
   * - ``char_disable_fast``
     - asseg_w4's 0 to z at fast with EN at 160 ps and 640 ps, from a plain deck with a 0.2 ps step, which resolves the current's fall of about 20 ps; delay and transition must agree with the Liberty value within 5 % or 2 ps
   * - ``char_disable_fast_limits``
     - ``char_disable_fast`` on falls drawn by hand against a hand-written library: 3.1 ps and 5.1 ps past 5 % on either side, 2.1 ps past 2 ps on either side, each of which must fail, 2.9 ps and 1.9 ps inside, which must pass, the two runs swapped, a missing run or library, a table without a transition and a deck without the transitions, which must fail
   * - ``hand_check_inputs``
     - the three plain-deck checks on a missing log or waveform, a line without its value, a value that is not a number or not finite, a time that goes back, a missing measure or point, missing settings, a driver under 1 µA before the edge and a current that never falls, each of which must be refused
   * - ``power_check``
     - the typ Liberty's energy per cycle in OpenSTA against the power bench, within 10 %, for asdff with D toggling and with D low and for asdly with A toggling
   * - ``power_check_double_count``
     - the same check on the earlier typ Liberty, which each output's whole energy fails
   * - ``power_check_inputs``
     - the power check's reader of OpenSTA's report on a missing, short, garbled or repeated row and a total that is not the sum, the 10 % band from both sides, a missing Liberty, deck or ``sta``
   * - ``verilog_flop``, ``verilog_netlist``
     - the flop model's X handling and notifier in Icarus, and every model compiled with a netlist of every cell
   * - ``verilog_three_state``
     - the committed model of each segment and the writer's models of an enable acting while high and while low, in Icarus: PAD is z while the enable is off whatever D is, follows D while it is on, and is x while the enable or D is unknown
   * - unit tests
     - the result parser on a garbled, a missing and a failed measure and an unsettled output, the worst side state and the slowest arc in both orders, the bisection's window and bounds, the settings, the corners of signoff's configuration and its includes, the outputs that an edge switches, the sharing of energy in either load order, a flop's quiet, switching and impossible edges, the input pins' energy groups and the Verilog writer; for the three-state cells, a garbled ``three_state``, ``supplies`` or ``grid`` entry with its file and line, the Liberty writer's supply groups, condition and enable and disable arcs for either polarity, the Verilog model, the disable log on a missing, garbled or failed value and a driver just under and just over 1 µA before the edge, the slowest data state in either order, and the pull in the decks

The hand value of the capacitance is 2.53 fF against 2.10 fF in the Liberty.
It counts the channel at its strong-inversion capacitance and leaves out the
overlap, which the kit's models give as a length and not per width.

The stage delay in "Stage delay" of the cells page agrees with the asdly A to
Y table. Interpolated at the line's own transitions and at the next stage's
2.1 fF, the table gives 190 ps rising and 183 ps falling, 5 % and 4 % below
the bench, which also loads T with a flop's input.

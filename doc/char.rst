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

``make lib`` extracts the cells and runs both corners. ``make views`` then
copies the Liberty files, the Verilog models and the LEF abstracts into the
committed folders ``lib``, ``verilog`` and ``lef``. signoff's rebuilt check
compares ``lib`` and ``lef`` with what CI builds again.

.. code-block:: sh

   aslew char --corner typ -o build/lib/aslew_typ.lib --verilog build/verilog
   aslew char --corner slow -o build/lib/aslew_slow.lib

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--corner``
     - none
     - a ``[[corner]]`` of the limits file, which gives the process, supply and temperature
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
     - ``signoff/aslew.limits.toml``
     - the locked limits with the corners
   * - ``--extracted``
     - ``build/extracted``
     - the folder of ``CELL.spice``
   * - ``--lef``
     - ``build/slices``
     - the folder of ``CELL.lef``, whose size gives the area
   * - ``--runs``
     - ``build/char``
     - one folder per ngspice run below ``CORNER/CELL``
   * - ``-j``, ``--jobs``
     - the processors, as ``nproc`` counts them
     - ngspice runs at a time, each with one thread

The corner names the kit's ngspice section ``mos_tt`` or ``mos_ss`` of
``cornerMOSlv.lib``. The extraction holds capacitance only, so the corners'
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

An arc's side states are the levels of the other inputs that let its input
through to the output. Where an arc has more than one, each table entry and
each pin capacitance takes the greatest value over them, figure by figure.
An arc that is positive in one side state and negative in another is refused,
since no cell needs one yet.

The grid is eight input transitions from 10 ps to 1.28 ns and eight loads
from 0.5 fF to 64 fF, each twice the one before. The reference point of the
Verilog delays and the pin capacitances is 40 ps and 4 fF. astap, asdcap2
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

Results
-------

These figures are from ``lib/aslew_typ.lib`` and ``lib/aslew_slow.lib`` as
``make lib`` wrote them, at the reference point of 40 ps and 4 fF, and for
constraints at 40 ps on both pins.

.. list-table::
   :header-rows: 1

   * - Arc
     - typ rise (ps)
     - typ fall (ps)
     - slow rise (ps)
     - slow fall (ps)
   * - asdly A to Y
     - 138.7
     - 134.7
     - 200.6
     - 208.8
   * - asdly A to T
     - 204.8
     - 213.8
     - 325.0
     - 323.8
   * - asswd A to S
     - 103.6
     - 81.3
     - 158.7
     - 121.9
   * - asswd B to S
     - 61.7
     - 43.0
     - 90.5
     - 60.8
   * - asdff CLK to Q
     - 178.5
     - 238.2
     - 281.7
     - 378.3
   * - asdff CLK to QN
     - 326.3
     - 268.3
     - 525.6
     - 429.3
   * - asdff RN to Q
     -
     - 124.5
     -
     - 190.7
   * - asdff RN to QN
     - 198.9
     -
     - 314.6
     -

.. list-table::
   :header-rows: 1

   * - asdff constraint
     - typ, D rising or RN released (ps)
     - typ, D falling (ps)
     - slow, D rising or RN released (ps)
     - slow, D falling (ps)
   * - setup of D
     - 91.3
     - 15.6
     - 163.3
     - 32.7
   * - hold of D
     - -7.6
     - 49.8
     - -12.5
     - 75.4
   * - recovery of RN
     - 60.8
     -
     - 110.8
     -
   * - removal of RN
     - 12.0
     -
     - 15.6
     -

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - typ capacitance (fF)
     - slow capacitance (fF)
     - typ leakage (pW)
     - slow leakage (pW)
   * - asdly
     - A
     - 2.10
     - 2.05
     - 284
     - 347
   * - asswd
     - A
     - 2.04
     - 1.98
     - 74
     - 478
   * - asswd
     - B
     - 2.85
     - 2.76
     -
     -
   * - asdff
     - D
     - 7.50
     - 7.48
     - 303
     - 1770
   * - asdff
     - CLK
     - 2.40
     - 2.32
     -
     -
   * - asdff
     - RN
     - 4.17
     - 4.07
     -
     -

asdly's leakage hardly rises at slow because most of it is gate current
through its long load devices, which falls with the lower supply. asdff's
leakage is the mean over its states.

Each corner takes 37 ngspice runs for the combinational cells, and asdff adds
52 runs for its arcs, capacitances and leakage and 108 constraint searches of
about 12 bisection rounds. With all eight processors of the development
machine, while benches ran beside it, ``make lib`` took 191 s at typ and 183 s
at slow. The wall time of a clean-clone run of ``.ci/run`` on two processors
is in its log after ``aslew char``.

Checks
------

signoff's liberty and arcs checks simulate the tables, pin capacitances,
leakage and energy again at both corners. Three hand checks, a test of their
inputs and the unit tests run under ctest.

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
   * - ``hand_check_inputs``
     - the two plain-deck checks on a missing log, a line without its value, a value that is not a number or not finite, a missing measure or point, and missing settings, each of which must be refused
   * - unit tests
     - the result parser on a garbled, a missing and a failed measure and an unsettled output, the worst side state and the slowest arc in both orders, the bisection's window and bounds, the settings and the Verilog writer

The hand value of the capacitance is 2.53 fF against 2.10 fF in the Liberty.
It counts the channel at its strong-inversion capacitance and leaves out the
overlap, which the kit's models give as a length and not per width.

The stage delay in "Stage delay" of the cells page agrees with the asdly A to
Y table. Interpolated at the line's own transitions and at the next stage's
2.1 fF, the table gives 190 ps rising and 183 ps falling, 5 % and 4 % below
the bench, which also loads T with a flop's input.

Symbolic slice format
=====================

A ``.sym`` file describes one row slice of aslew on a grid, in the way a stick
diagram does. It names the slice's nets, one row of nmos and one row of pmos
devices column by column, the gate contacts, poly bars, Metal1 and Metal2
wires, Via1 cuts and pins. The tap cell names its taps instead of device rows.
The compiler turns the grid into nanometres from ``spec.toml`` and from the
kit's DRC rule table, adds the rails, implants and well of the slice template,
and writes GDS and LEF from the same shapes. This page describes what the
parser and the compiler do.

Compiling a slice
-----------------

.. code-block:: sh

   aslew slice cells/asdly.sym -o build/slices/asdly.gds

The command reads ``spec.toml`` in the current directory, the kit files that
it names, and the ``.sym`` file. It writes three files.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - ``build/slices/asdly.gds``
     - The slice as one GDS cell named by the ``cell`` statement, in a library
       of the same name.
   * - ``build/slices/asdly.lef``
     - The LEF macro of the slice, written beside the GDS under the same name
       with the extension ``.lef``.
   * - ``build/slices/aslew_slice.lef``
     - The site LEF, in the same folder. Its name is ``template.site`` from
       ``spec.toml``, and its size is one slice pitch by the slice height.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Meaning
   * - ``-o``, ``--output PATH``
     - The GDS to write. Required.
   * - ``-D``, ``--define NAME=VALUE``
     - Overrides the parameter ``NAME`` of the ``.sym`` file with ``VALUE``.
       It may be given more than once. Each name must be declared by a
       ``param`` statement in the file. ``aslew slice cells/asdcap.sym -D
       tracks=3`` draws asdcap3.
   * - ``--spec PATH``
     - The ``spec.toml`` to read instead of the one in the current directory.
       It is an option of ``aslew`` itself and comes before ``slice``, as in
       ``aslew --spec spec.toml slice ...``.

All checks run before any file is written, so a run that fails writes nothing.
Each file is written under a temporary name and then renamed into place.

The grid
--------

Columns
~~~~~~~

A device row lists its diffusions and gates from left to right, and each of
them takes one column. Columns are numbered from 0 at the left. Even columns
hold diffusions and odd columns hold gates, so a row with *D* diffusions has
2\ *D* − 1 columns. Both device rows must have the same number of columns.

Columns are spaced at the contacted poly pitch. The centre of a gate column
lies half its gate length, plus Cnt_f, plus half of Cnt_a from the centre of
the diffusion column on either side. Every column keeps this pitch, whether or
not its diffusion is contacted, and a gate longer than the minimum moves every
column to its right. With the values read from the kit's rule table (Gat_a
0.13 µm, Cnt_f 0.11 µm, Cnt_a 0.16 µm), a gate of the minimum length lies
255 nm from each diffusion beside it, and diffusion columns are 510 nm apart.

The one exception is an end column, the first or the last, whose diffusion has
no contact in any row. Its Activ ends Act_c past the gate, and its column
centre lies Cnt_a/2 + Cnt_c inside that end.

The left edge of the device Activ lies Act_b/2 inside the left side of the
slice, and the ``shift`` statement moves it further right. Column 0 lies
Cnt_a/2 + Cnt_c inside that edge, and the last column lies the same distance
inside the right edge of the device Activ, which must stay Act_b/2 inside the
right side. Two slices side by side therefore keep Act_b between their
devices.

Tracks
~~~~~~

Horizontal tracks ``tK`` and vertical tracks ``vK`` come from the
``[template]`` table of ``spec.toml``. Track ``tK`` lies at
``horizontal_track_offset + K × horizontal_track_pitch`` above the bottom
edge, and track ``vK`` lies at ``vertical_track_offset + K ×
vertical_track_pitch`` right of the left edge. A horizontal track may lie
anywhere from the bottom edge to the top edge inclusive, so a track on a rail
line is allowed. A vertical track must lie strictly inside the slice. The slice is ``pitches × slice_pitch`` wide and
``slice_height`` high, with its origin at the bottom left corner.

Device rows
~~~~~~~~~~~

The nmos row grows upwards from a fixed bottom edge and the pmos row grows
downwards from a fixed top edge. Each device's Activ is as high as its width.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Edge
     - Position
     - Reason
   * - nmos bottom
     - The larger of ``tap_half_height`` + Gat_d + Gat_c and
       ``psd_tap_half_height`` + pSD_j.
     - The gate poly reaches Gat_c past the Activ and keeps Gat_d from a tap
       strip that a kit cell of the next row may hold on the VSS rail line.
       The NFET gate keeps pSD_j from the implant band along that line.
   * - pmos top
     - The smaller of ``slice_height`` − ``tap_half_height`` − Gat_d − Gat_c
       and ``psd_top`` − pSD_i.
     - The gate poly keeps Gat_d from a kit cell's tap strip on the VDD rail
       line, and the pmos implant encloses the PFET gate by pSD_i.
   * - nmos top
     - At most ``nwell_bottom`` − NW_d.
     - The NWell keeps NW_d from the N+ Activ.
   * - pmos bottom
     - At least ``nwell_bottom`` + NW_c.
     - The NWell encloses the P+ Activ by NW_c.

The nmos top and the pmos bottom are limits, which the compiler checks for
every device.

The file
--------

A ``.sym`` file is read line by line. A ``#`` starts a comment that runs to
the end of the line, blank lines are skipped, and words are separated by
spaces or tabs. The first word of a line is the statement. Every name must be
declared before a later line uses it, so parameters come before the
expressions that use them, nets before the rows and wires that carry them, and
ports before their pins.

Names of cells, nets and parameters begin with a letter or an underscore and
go on with letters, digits and underscores. The nets ``VDD`` and ``VSS`` are
declared already and are the supply rails.

Statements
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Statement
     - Meaning
   * - ``cell NAME``
     - Names the GDS cell and the LEF macro. Required, and given once. A
       parameter in braces is replaced by its value, which must be a whole
       number, so ``asdcap{tracks}`` with ``tracks`` 3 names asdcap3.
   * - ``pitches EXPR``
     - The slice is *EXPR* slice pitches wide, a whole number from 1 to 64.
       Required, and given once.
   * - ``shift EXPR``
     - Moves the devices right by *EXPR* nm from their leftmost place. The
       value is on the manufacturing grid and not negative. It is 0 when the
       statement is left out, and it is given once at most.
   * - ``param NAME EXPR``
     - Declares a parameter with the value of *EXPR*, or with the value given
       by ``-D NAME=VALUE``. *EXPR* is one word, written without spaces.
   * - ``input NET ...``
     - Declares input ports, one to 64 on a line. Each needs a pin.
   * - ``output NET ...``
     - Declares output ports, one to 64 on a line. Each needs a pin.
   * - ``net NET ...``
     - Declares internal nets, one to 64 on a line.
   * - ``nmos WIDTH D G D ... D``
     - The nmos row. *WIDTH* is an expression for the device width in nm.
       Diffusions *D* and gates *G* alternate, beginning and ending with a
       diffusion. A diffusion is a net name, or a net name in parentheses
       such as ``(SM)`` for a diffusion with no contact. A gate is a net name,
       optionally followed by settings in parentheses with no spaces, such as
       ``Y(l=lc,w=wcn)``. The setting ``l`` is the gate length, which is Gat_a
       when left out, and ``w`` is the width of that one device, which is the
       row's width when left out. A gate written ``-`` is a break, a column
       with no device in this row, where the Activ ends on either side.
   * - ``pmos WIDTH D G D ... D``
     - The pmos row, written as the nmos row.
   * - ``gate NET COLUMN tK [PLACE]``
     - A gate contact on gate column *COLUMN*, which must carry *NET* in one
       of its rows, at the height of track ``tK``. Without *PLACE* the contact
       sits on the gate. ``left`` and ``right`` push it off the gate to the
       place named by ``cK-`` and ``cK+``. A vertical track ``vK`` or a column
       ``cK`` puts it at that x, and poly joins it to its gate.
   * - ``poly NET FROM TO tK``
     - A poly bar along track ``tK`` joining gate columns *FROM* and *TO*,
       which must both carry *NET*, as must every gate column between them.
   * - ``m1 NET X Y X Y ...``
     - A Metal1 wire through two or more points. Each pair of successive
       points must share the same x or the same y.
   * - ``m2 NET X Y X Y ...``
     - A Metal2 wire, written as ``m1``. It keeps clear of the rails, as
       described under Metal2 near the rails.
   * - ``via1 NET X Y [horizontal]``
     - A Via1 cut with its Metal1 and Metal2 landings. With ``horizontal``
       the Metal2 landing lies along a horizontal Metal2 wire. The Metal2
       landing keeps clear of the rails in the same way as a wire.
   * - ``pin NET vK tA [tB]``
     - A vertical Metal1 pin on track ``vK`` from track ``tA`` to track
       ``tB``. *NET* must be a port. With one track the pin spans that
       crossing only.
   * - ``pin NET tK vA [vB]``
     - A horizontal Metal1 pin on track ``tK`` from track ``vA`` to track
       ``vB``.
   * - ``tap NET tK``
     - A tap to *NET*, a ptap for ``VSS`` beside the VSS rail or an ntap for
       ``VDD`` beside the VDD rail, with its contacts centred on track ``tK``.
       Only the tap cell holds taps, and it holds no device rows.

At most one nmos row and one pmos row are allowed, and a slice other than the
tap cell needs at least one. A gate column has the same length in both rows.
Where it carries the same net in both, one gate stripe runs through both rows.
Where the nets differ, the column is split into one stripe for each row, which
must keep Gat_b from each other. asdcap uses this to tie its nmos gate to VDD
and its pmos gate to VSS in one column.

A break in one row leaves that row's gate column empty, and the gate of the
other row stands alone in it. Its Activ ends Cnt_a/2 + Cnt_c past the
diffusion columns on either side, which keeps Act_b across the break at the
contacted pitch. Every diffusion needs a device on at least one side, and a
``gate`` statement on a column that is a break in both rows is refused.
asdff uses breaks to join its chains of devices in one row.

Metal2 near the rails
~~~~~~~~~~~~~~~~~~~~~

A power grid may drop a via stack from Metal4 or TopMetal1 onto either rail of
a row, anywhere along it. The stack puts a Via1 of V1_a on the rail line with a
Metal2 pad that reaches V1_c1 above and below the cut, as the Metal2 landing of
a ``via1`` statement does, so the pad extends V1_a/2 + V1_c1 to either side of
the rail line. Every Metal2 shape of a row slice, each segment of an ``m2``
wire and each Metal2 landing of a ``via1``, must keep Mn_b from that pad. With
the values read from the kit's rule table (V1_a 0.19 µm, V1_c1 0.05 µm, Mn_b
0.21 µm), no Metal2 comes closer than 0.355 µm to either rail line.

The kit's maximal KLayout deck checks the Metal2 endcap enclosure of Via1 as
M2.c1, but its rule table holds no value for it. The compiler takes V1_c1, the
Metal1 endcap enclosure of Via1, which the deck gives the same 0.05 µm, for
the pad and for its own Metal2 landings.

On the tracks of ``spec.toml`` this leaves Metal2 off ``t0``, ``t1``, ``t8``
and ``t9``. A wire or a horizontal landing on ``t1`` or ``t8`` comes 0.175 µm
from the pad, and a vertical landing there 0.13 µm, as ``bash
tests/sym_errors.sh build/program/aslew`` reports for its ``rail_pad`` cases.
The nearest that Metal2 can come is a vertical Via1 landing on the contacts of
the narrowest contacted diffusion of either row, which ``aslew slice
tests/cases/rail_pad_clear.sym -o rail.gds`` draws 0.34 µm from the pads.

Of the statements that come too close, the compiler reports the first in the
file, with the least distance of its shapes from either pad.

Position words
~~~~~~~~~~~~~~

Wires and vias take points as an x word followed by a y word.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Word
     - Position
   * - ``cK``
     - The x of the centre of column *K*, a diffusion or a gate column.
   * - ``cK+``
     - The x of a gate contact on gate column *K* pushed right with
       ``right``. The push is the least distance, rounded up to the grid, at
       which a Cnt_a wide Metal1 there keeps M1_b from the Metal1 of the
       diffusion column on the left.
   * - ``cK-``
     - The same, pushed left with ``left``, clear of the diffusion column on
       the right.
   * - ``vK``
     - The x of vertical track *K*.
   * - ``tK``
     - The y of horizontal track *K*.
   * - ``n``
     - The y of the centre of the contacts on the contacted nmos diffusion in
       the column named by the x word, which must be a plain ``cK``.
   * - ``p``
     - The same for the pmos diffusion.

Expressions
~~~~~~~~~~~

Expressions appear in ``shift``, ``param``, the row widths and the gate
settings. They are written without spaces. An expression combines numbers, parameters, ``+``, ``-``, ``*``,
``/`` and parentheses, with the usual precedence and a leading minus sign.
Numbers are in nanometres, written as plain decimals. The parameter ``beta`` is always defined and holds
``beta`` from the ``[driver]`` table of ``spec.toml``, a plain ratio, so
``wd*beta`` is the pmos width matching an nmos width ``wd``. It cannot be
declared again (``parameter beta comes from spec.toml``) or overridden with
``-D``.

A value used as a length must come out as a whole number of nanometres on the
kit's manufacturing grid and be positive, and no length or shift may exceed
10\ :sup:`8` nm. A gate length must also be a
multiple of twice the grid, so that both gate edges lie on the grid.

Shapes the compiler adds
------------------------

Rails
~~~~~

Metal1 rails run along the full width of the slice, VSS centred on the bottom
edge and VDD centred on the top edge, each ``rail_width`` wide. They are drawn
on Metal1 drawing and Metal1 pin, and each has a label at the middle of its
edge. No slice draws Activ or contacts on a rail line. The kit's cells contact
their tap strips there on a 0.48 µm lattice of their own, and a contact of a
slice on that line would merge with theirs in the next row into a bar that
breaks CntB.a1 and CntB.b.

Implants and well
~~~~~~~~~~~~~~~~~

A pSD band of ``psd_tap_half_height`` to either side of the VSS edge runs the
full width, where the kit's cells have their substrate tap strip. The pmos
implant is a pSD band from ``psd_bottom`` to ``psd_top``, which the tap cell
leaves out. Both bands reach past each slice side by the larger of pSD_c1 and
pSD_c − Act_b/2, so that the implant encloses a pmos device standing Act_b/2
from the side by pSD_c. The NWell runs from ``nwell_bottom`` to ``nwell_top``
and reaches ``nwell_side_overhang`` past each side. A placement boundary
covers the slice outline. These edges are those of the kit's cells, so a row
of kit cells beside a row of slices keeps its own tap strips and implants.

Taps
~~~~

Row slices carry no taps. The tap cell, astap, holds one tap beside each rail.
Each tap is an island of Activ that holds a row of Cnt_a contacts centred on
its track, as many as fit at the contact pitch, with Cnt_c of Activ around
them. The island keeps Act_b from a kit cell's tap strip on the rail line,
which reaches ``tap_half_height`` from it, and it grows away from the rail
until it holds the least Activ area Act_d. A Metal1 strip as wide as the
contact row runs from the rail over the contacts and past them by M1_c1.

The ntap island stands Act_b/2 from each side of the cell, so that it keeps
Act_b from a neighbour's devices and pSD_d1 from a neighbour's implant. The
ptap island stands the larger of Act_b/2 and pSD_b/2 + pSD_c1 from each side.
Its own pSD encloses it by pSD_c1, overlaps its contacts by at least Cnt_g2,
and joins the band along the VSS edge, so that it keeps pSD_b from the ptap
implant of an astap beside it.

Devices and gate poly
~~~~~~~~~~~~~~~~~~~~~

Each device is drawn as its own Activ rectangle. It reaches from the centre of
the diffusion column on its left to the centre of the one on its right, and at
least Act_c past each edge of its gate. The end diffusions reach Cnt_a/2 +
Cnt_c past their column centres. Where two devices of different widths share a
diffusion, the Activ steps there.

Each gate column has one GatPoly stripe, as wide as the gate length, which runs
from the lowest to the highest device Activ in that column in both rows and
past them by Gat_c. A split column has one such stripe in each row. A stripe
grows along its column to cover every gate contact and poly bar of its net
there.

Diffusion contacts
~~~~~~~~~~~~~~~~~~

Every diffusion written without parentheses gets a column of contacts,
Cnt_a square at a pitch of Cnt_a + Cnt_b. They fill the height that both
devices beside the diffusion share, less Cnt_c at each end, as many as fit,
and are centred in it on the grid. A Metal1 strip Cnt_a wide covers them and
reaches M1_c1 past the end contacts. A VSS diffusion in the nmos row has its
strip run down to the VSS rail, and a VDD diffusion in the pmos row has its
strip run up to the VDD rail. A strip with less area than M1_d grows towards
its row's rail, up to M1_b from it, so that a diffusion reached only by a Via1
still holds the least Metal1 area. Other diffusions of VDD or VSS are not strapped
to a rail, and their wiring is written in the file.

Statement shapes
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Statement
     - Shapes
   * - ``gate``
     - A square poly pad that encloses the contact by Cnt_d, joined to the
       gate stripe by poly of the same height when it is off the gate. A
       Cnt_a contact, and a Metal1 strip Cnt_a wide reaching M1_c1 above and
       below the contact.
   * - ``poly``
     - A GatPoly bar Gat_a high from the outer edge of the first gate stripe
       to the outer edge of the last.
   * - ``m1``
     - One Metal1 rectangle for each segment, M1_a wide, reaching M1_a/2 past
       its end points.
   * - ``m2``
     - The same on Metal2, Mn_a wide.
   * - ``via1``
     - A V1_a square cut. A Metal1 landing that reaches V1_c1 to the left and
       right and V1_c above and below. A Metal2 landing that reaches Mn_c to the
       left and right and V1_c1 above and below, or with ``horizontal`` V1_c1
       to the left and right and Mn_c above and below, so that Metal2 wires on
       neighbouring tracks keep Mn_b.
   * - ``pin``
     - A Metal1 rectangle V1_a + 2 × V1_c wide across its track, reaching
       V1_a/2 + V1_c1 past the end crossings, so that a Via1 can land at every
       crossing it spans. It is drawn on Metal1 drawing and Metal1 pin and
       labelled at its centre.

Notch filling
~~~~~~~~~~~~~

The kit measures a notch between two shapes of one net as a space. After all
shapes are drawn, the compiler grows each net's Metal1 by M1_b/2 and shrinks it
back, which fills every gap and notch of that net no wider than M1_b. Metal2
is treated in the same way with Mn_b. The filled shapes go into both the GDS and
the LEF.

Labels and the LEF
~~~~~~~~~~~~~~~~~~

Labels are written on Metal1 text, one for each rail and one for each pin, at
positions rounded down to the grid. The LEF macro has symmetry X and Y and the
site of the template. Its class is CORE WELLTAP for the tap cell, CORE SPACER
for a slice with no signal port, such as asdcap, and CORE for the others. Each port lists every Metal1 and Metal2
shape of its net, not only its pin. Inputs and outputs are signal pins. VDD and
VSS are inout power and ground pins with abutment shape. The Metal1 and Metal2
of internal nets are obstructions.

Checks
------

aslew stops at the first problem it finds and prints ``aslew:`` followed by
the message. A message about the ``.sym`` file begins with the file name and,
where one statement is at fault, its line number, in the form
``FILE:LINE: MESSAGE``. A message about the whole file gives the file name
only, in the form ``FILE: MESSAGE``.

Reading the file
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Check
     - Message
   * - The statement is known.
     - ``unknown keyword WORD``
   * - The statement has the right number of words.
     - ``pin takes 3 to 4 arguments``, or a message naming the form, such as
       ``m1 takes a net and two or more points, each X Y``
   * - Names are well formed.
     - ``bad net name 'NAME'``, ``bad cell name 'NAME'``,
       ``bad parameter name 'NAME'``
   * - Nothing is declared twice.
     - ``net NET declared twice``, ``parameter NAME declared twice``,
       ``cell given twice``, ``pitches given twice``, ``shift given twice``
   * - Every net used is declared.
     - ``unknown net NET``
   * - The pitch count is a whole number in range.
     - ``bad pitch count 'EXPR'``, ``pitches must be 1 to 64``
   * - A parameter in a cell name exists and is a whole number.
     - ``unknown parameter NAME in 'WORD'``, ``parameter NAME in 'WORD' is
       not a whole number``, ``missing '}' in 'WORD'``
   * - A tap connects a rail.
     - ``a tap connects VDD or VSS, not NET``
   * - Columns, tracks and positions are well formed.
     - ``bad column 'WORD'``, ``expected a track vK, got 'WORD'``,
       ``bad horizontal position 'WORD' (cK, cK+, cK- or vK)``,
       ``bad vertical position 'WORD' (tK, n or p)``
   * - Gate settings are ``l`` or ``w``.
     - ``unknown gate setting 'KEY'``, ``bad gate setting 'ITEM'``
   * - Expressions can be evaluated.
     - ``in expression "TEXT": unknown parameter NAME``, or
       ``bad number 'TEXT'``, ``number out of range``, ``division by zero``,
       ``missing ')'``, ``unexpected 'TEXT'`` after the same prefix
   * - A pin is on a port.
     - ``pin on NET, which is not a port``

After the last line the parser checks the file as a whole. It reports
``no cell name``, ``no pitches`` and ``no device rows or taps`` with the file
name only, and ``no parameter NAME to override`` for a ``-D`` name that no
``param`` declares. A file with both device rows and taps gives ``a row slice
carries no taps; they belong in the tap cell`` at the line of its first tap. A
port without a pin gives ``port NET has no pin`` at the line of the ``input``
or ``output`` statement that declares it.

Compiling
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Check
     - Message
   * - At most one row of each kind.
     - ``one nmos row and one pmos row at most``
   * - Both rows have the same columns.
     - ``the device rows have different column counts``
   * - A gate column has one length in both rows.
     - ``gate column K differs in length between the rows``
   * - Lengths and widths lie on the grid and are positive.
     - ``row width W nm is off the G nm grid``,
       ``row width must be positive``, ``row width is out of range``, and the
       same for gate lengths and device widths
   * - Gates are at least Gat_a long, with their edges on the grid.
     - ``gate length below the kit's Gat_a``,
       ``gate length L nm puts the gate edges off the grid``
   * - Devices are at least Act_a wide.
     - ``device width below the kit's Act_a``
   * - The nmos row stays NW_d below the NWell.
     - ``nmos at column K reaches into the NWell keep-out (NW_d)``
   * - The pmos row stays NW_c inside the NWell.
     - ``pmos at column K leaves the NWell enclosure (NW_c)``
   * - The devices fit between Act_b/2 from the left side, moved by the
       shift, and Act_b/2 from the right side, with a shift on the grid and
       not negative.
     - ``the devices (SPAN nm with shift S) do not fit in N pitches``,
       ``shift S nm is off the G nm grid``, ``shift is out of range``,
       ``shift must not be negative``
   * - Each contacted diffusion holds a contact.
     - ``diffusion at column K is too narrow for a contact``
   * - A gate contact or poly bar names a gate column of its net.
     - ``column K is not a gate column``, ``gate column K carries NET, not
       NET``
   * - The stripes of a split column keep Gat_b from each other.
     - ``the stripes of split gate column K come closer than Gat_b``
   * - A gate contact's pad and the poly that joins it keep Gat_b from the
       other gate stripes.
     - ``gate contact of NET lies closer than Gat_b to gate column K``
   * - A gate contact keeps Cnt_e, and its pad and joining poly keep Gat_d,
       from every Activ. Taps count, and so do the tap strips that a kit cell
       of the next row may hold along the rail lines.
     - ``gate contact of NET lies closer than Cnt_e to Activ``,
       ``gate contact of NET lies closer than Gat_d to Activ``
   * - A poly bar keeps Gat_d from every Activ, counted in the same way.
     - ``poly bar of NET lies closer than Gat_d to Activ``
   * - A tap lies in the half of the slice beside its rail, its contacts keep
       Cnt_b from a contact centred on the rail line, and its island keeps
       Act_b from a tap strip on that line.
     - ``tap of NET lies away from its rail``, ``tap contact of NET lies on
       the rail line, closer than Cnt_b to a contact centred on it``,
       ``tap of NET lies closer than Act_b to a tap strip on the rail line``
   * - A tap holds at least one contact.
     - ``the slice is too narrow for a tap contact``
   * - A poly bar crosses only gate columns of its net.
     - ``poly bar of NET crosses gate column K``
   * - Positions exist.
     - ``no column K``, ``cK+ needs a gate column``,
       ``'n' needs a diffusion column cK before it``,
       ``no contacted n diffusion at column K``,
       ``track WORD lies outside the slice``
   * - Wire segments are horizontal or vertical.
     - ``wire segment I is not horizontal or vertical``
   * - The Metal2 of a wire or a Via1 landing keeps Mn_b from a Via1 pad on
       either rail.
     - ``Metal2 of net NET comes D um from the Metal2 pad of a Via1 on the
       VSS rail, closer than Mn_b (R um)``, or ``Metal2 of net NET reaches
       onto the Metal2 pad of a Via1 on the VDD rail, which extends V1_a/2 +
       V1_c1 (P um) either side of the rail line``
   * - A pin keeps M1_b/2 from both slice sides.
     - ``pin NET comes closer than M1_b/2 to the slice side``
   * - No two nets touch on GatPoly, Cont, Metal1, Via1 or Metal2.
     - ``nets A and B touch on Metal1.drawing``, with the file name only

Each message carries the line of the statement at fault. Row checks give the
line of the row, and the fit check gives the line of the first row. The
compiler checks neither the spacing between shapes of different nets nor that
each net is connected. These are left to the kit's DRC and LVS.

Before it reads the ``.sym`` file, aslew reads ``spec.toml`` and checks it
against the kit. Among these checks, every template length must lie on the
manufacturing grid, ``tap_half_height`` must give a strip at least Act_a high,
the rail must be at least M1_a wide, and ``pad_pitch`` must equal the width of
the pad cell in the kit's pad LEF. The rules that ``spec.toml`` names must
exist in the kit's table, and ``guard_ring_space`` must be no less than its
rule. The tap distances must keep every point of a row within ``tap_rule``
(LU_a, 20 µm) of a tie, counting half of ``tap_distance``, or all of
``tap_row_end``, along the row and one slice height across it. These messages name ``spec.toml`` and the line
of the key at fault.

Rules read from the kit
-----------------------

The compiler reads these rules by name from the kit's DRC rule table, together
with the manufacturing grid, at every run. The rule table is the file that
``rules`` in the ``[kit]`` table of ``spec.toml`` names. A rule marked as
checked is one the compiler tests the slice against and reports by name.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Rule
     - What it sets
   * - Cnt_a
     - The size of every contact, the column pitch, the end extension of the
       outer diffusions, and the width of the Metal1 over diffusion and gate
       contacts.
   * - Cnt_b
     - The space between the contacts of one diffusion or tap, and the
       clearance of a tap contact from a contact on the rail line, checked.
   * - Cnt_c
     - The Activ enclosure of contacts, which sets the room for diffusion
       contacts, the end extension of the outer diffusions and the size of
       the tap islands.
   * - Cnt_d
     - The poly enclosure of a gate contact, which sets the pad size.
   * - Cnt_e
     - The least distance from a gate contact to any Activ, checked.
   * - Cnt_f
     - The space from a diffusion contact to a gate, in the column pitch.
   * - Cnt_g2
     - The least overlap of the ptap's pSD over its contacts.
   * - Act_a
     - The least device width, checked.
   * - Act_b
     - Half of it is the least distance of the devices and the taps from the
       slice sides, and it enters the pSD overhang. A tap island keeps all of
       it from a tap strip on the rail line, checked.
   * - Act_c
     - The least Activ extension past a gate edge, and the whole extension of
       an end diffusion with no contact.
   * - Act_d
     - The least area of a tap island.
   * - Gat_a
     - The default and least gate length, and the height of a poly bar.
   * - Gat_b
     - The least distance from a gate contact pad to the other gate stripes,
       and between the stripes of a split column, checked.
   * - Gat_c
     - The gate endcap past the Activ, and the nmos bottom and pmos top.
   * - Gat_d
     - The space from gate poly to a kit cell's tap strip, in the nmos bottom
       and pmos top, and the least distance from a poly bar or a gate
       contact's poly to Activ, checked.
   * - M1_a
     - The width of ``m1`` wires.
   * - M1_b
     - The push of ``cK+`` and ``cK-`` contacts, the pin clearance from the
       slice sides, and the Metal1 notch filling.
   * - M1_c1
     - The Metal1 endcap over diffusion, tap and gate contacts.
   * - V1_a
     - The size of Via1, and the width and end extension of pins. Half of it
       enters the reach of a rail's Via1 pad.
   * - V1_c
     - The Metal1 enclosure of Via1 above and below, and the pin width.
   * - V1_c1
     - The Metal1 endcap of Via1 to the left and right, the Metal2 endcap of
       Via1 above and below, the reach of a rail's Via1 pad past its cut, and
       the pin end extension.
   * - Mn_a
     - The width of ``m2`` wires.
   * - Mn_b
     - The Metal2 notch filling, and the least distance of Metal2 from a
       rail's Via1 pad, checked.
   * - Mn_c
     - The Metal2 enclosure of Via1 to the left and right.
   * - NW_c
     - The lowest pmos bottom above ``nwell_bottom``, checked.
   * - NW_d
     - The highest nmos top below ``nwell_bottom``, checked.
   * - pSD_b
     - The distance of a ptap island from the slice sides, half of it.
   * - pSD_c
     - The pSD overhang past the slice sides.
   * - pSD_c1
     - The pSD enclosure of a ptap island, its distance from the slice sides,
       and the least pSD overhang past the slice sides.
   * - pSD_d1
     - The space from a neighbour's pmos implant to an ntap island.
   * - pSD_i
     - The pmos top below ``psd_top``.
   * - pSD_j
     - The nmos bottom above the pSD band along the VSS rail.

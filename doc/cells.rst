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

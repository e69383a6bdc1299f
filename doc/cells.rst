Cells
=====

The library's slices are drawn by ``aslew slice`` from the symbolic sources in
``cells/``. Each slice has a hand-drawn xschem schematic in ``schematics/``,
which LVS compares, and a functional Verilog model in ``verilog/``. All
devices are 1.2 V ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with one finger.

Row slices
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Ports, in schematic order
     - Size
   * - asdly
     - Y = !A, the delay inverter with its own load; T = A, the isolation
       inverter that drives the tap flop
     - A, Y, T, VDD, VSS
     - 2 pitches, 5.0 x 3.78 um
   * - asswd
     - S = A & !B, the switching detector, built as an inverter on A and a
       NOR2 of its output and B
     - A, B, S, VDD, VSS
     - 2 pitches, 5.0 x 3.78 um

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

The delay inverter keeps the kit's minimum length, as the output segments do,
so that the line tracks their process spread. Its delay comes from the MOS load
capacitor on Y, whose gate length sets the stage delay against the
architecture's target of about 200 ps at typ. The isolation inverter keeps the
flop's changing input capacitance off the line.

Taps and width
--------------

Rails, wells and implants follow the kit's cells, so the slices abut with them.
The kit's cells contact their tap strips on the rail line at a 0.48 um lattice
of their own. A contact of a 2.5 um slice on that line lands at an arbitrary
offset from theirs in the next row, and the two merge into a contact bar that
breaks CntB.a1 and CntB.b. Each slice therefore contacts its ptap and its ntap
once, in a tongue of Activ at its left side whose contact lies Cnt_b clear of
the rail line. The tap strips themselves stay continuous along the row.

The tongue and its spacing take about 0.7 um of the slice, so neither cell
fits one pitch. Both are two pitches wide, so asdly and asswd of one detector
stage share one column pitch.

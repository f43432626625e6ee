Slice of one output
===================

A slice holds the eight candidate threshold blocks of one converter output and
the 8:1 trim mux that selects one of them. Thimux writes its netlists and its
Magic layout from the spec file and the current-balance curves. This page
describes the SKY130 slice of output 4, the only one built so far.

Cells
-----

``tblk_aAbB``
  A tied NAND4 cells and B tied NOR4 cells (``sky130_fd_sc_hd__nand4_1``,
  ``__nor4_1``) whose outputs are joined on ``blk``, then one ``__inv_1``.

``tmux8``
  Two ``__mux4_1`` cells for codes 0 to 3 and 4 to 7 and a ``__mux2_1`` that
  picks between them. Code k selects data input ``dk``.

``tslice``
  Eight ``tblk`` candidates, candidate k driving ``dk`` of one ``tmux8``.

.. list-table:: Ports of tblk_aAbB
   :header-rows: 1

   * - port
     - direction
     - description
   * - vin
     - in
     - analog input, on every NAND4 and NOR4 input
   * - blk
     - out
     - joined block output
   * - out
     - out
     - inverter output, high above the switching point
   * - vdd, vss
     - supply
     - 1.8 V

.. list-table:: Ports of tmux8
   :header-rows: 1

   * - port
     - direction
     - description
   * - d0 to d7
     - in
     - data inputs, candidate k on dk
   * - trim[2], trim[1], trim[0]
     - in
     - trim code, bit 0 least significant (trim[0] on both mux4 S0, trim[1] on
       both S1, trim[2] on the mux2 select)
   * - y
     - out
     - selected data input
   * - vdd, vss
     - supply
     - 1.8 V

.. list-table:: Ports of tslice
   :header-rows: 1

   * - port
     - direction
     - description
   * - vin
     - in
     - analog input
   * - trim[2], trim[1], trim[0]
     - in
     - trim code of the output
   * - out
     - out
     - thermometer bit of the output
   * - vdd, vss
     - supply
     - 1.8 V

The netlists list the kit cells with their pins in the order of the kit's
SPICE view, and body pins (VPB, VNB) go to the rails. No subcircuit of the
project carries ``m=``. Repeated cells are repeated instances.

Composition choice
------------------

With the output held at vdd/2 by a voltage source, one DC sweep of a tied
NAND4 and one of a tied NOR4 give the output currents Inand(vin) and
Inor(vin). A block of a NAND4 and b NOR4 cells switches where
a Inand + b Inor = 0, so the two sweeps give every composition's switching
point (block output at vdd/2) before mismatch and wiring.

The span runs from the pure NOR4 block to the pure NAND4 block and
LSB = span / 8. The targets of output 4 are eight points 0.25 LSB apart,
centred on that output's ideal point, the middle of the span. Every
composition of at most 12 gates is a candidate point. Compositions of one
ratio (1/1, 2/2 up to 6/6) switch at the same point, and the one with most
gates stands for that point, because its mismatch averages over more cells.
Each target gets one composition so that the picks are distinct, ascend with
the code and lie as near their targets as possible (least sum of squared
distances). Equal sums go to fewer gates.

The choice does not bound the step between neighbouring candidates, so the
table prints each step and the largest one. At tt 27 C the largest step is
12.69 mV (0.353 LSB), between codes 5 and 6, against the 0.25 LSB that the
targets are spaced. A bank that holds the step at every condition is the
bank builder's work.

The table below is the output of ``thimux slice specs/tflash3_sky130.spec``
on the tt 27 C curves (span 287.62 mV, LSB 35.95 mV, ideal point 799.40 mV).

.. list-table:: Candidates of output 4, SKY130, tt 27 C
   :header-rows: 1

   * - code
     - NAND4
     - NOR4
     - gates
     - switching point (mV)
     - target (mV)
     - error (mV)
     - step (mV)
   * - 0
     - 4
     - 7
     - 11
     - 768.43
     - 767.94
     - +0.49
     - 
   * - 1
     - 5
     - 7
     - 12
     - 777.99
     - 776.93
     - +1.06
     - 9.56
   * - 2
     - 5
     - 6
     - 11
     - 784.68
     - 785.92
     - -1.24
     - 6.69
   * - 3
     - 6
     - 6
     - 12
     - 792.66
     - 794.91
     - -2.25
     - 7.98
   * - 4
     - 5
     - 4
     - 9
     - 802.50
     - 803.90
     - -1.40
     - 9.84
   * - 5
     - 6
     - 4
     - 10
     - 810.56
     - 812.89
     - -2.33
     - 8.06
   * - 6
     - 8
     - 4
     - 12
     - 823.25
     - 821.87
     - +1.37
     - 12.69
   * - 7
     - 7
     - 3
     - 10
     - 829.99
     - 830.86
     - -0.87
     - 6.75

The curve method is checked against a DC sweep of a whole block
(``thimux compare``, block output at vdd/2). At tt 27 C the block of 5 NAND4
and 7 NOR4 cells switches at 777.9890 mV by the curves and at 777.9885 mV in
its own sweep, so the two agree far inside the 2 mV that the comparison
allows. The test suite repeats the comparison on the block of 2 NAND4 and
3 NOR4 cells.

Layout
------

A block is one row of kit cells: a tap, the gate slots in groups of five with
a tap after each group, the inverter and a closing tap. Every block of a slice
has as many slots as the gate limit of its output (``gates_max`` in the bank),
and slots that a composition leaves empty take fill cells, so the blocks of a
slice share one width and stack into a rectangle. A block of 12 slots is
30.82 um wide and one of 24 slots 59.34 um. The generator refuses a row in
which more than the kit's tap distance (15 um on SKY130) of cells lies between
two taps.

The NAND4 cells, the NOR4 cells and the fill are interleaved along the row,
so that a drop along the rails moves both kinds alike. Each slot goes to the
kind that lies furthest behind its share of the slots placed so far, and a tie
goes to the kind with more cells. In every composition of 12 and of 24 slots,
every prefix of the row holds each kind to within one cell of its share, and
a composition and its mirror (``a4b7`` and ``a7b4``) give mirrored rows. The block of 7 NAND4 and 5 NOR4
cells, for example, reads NAND NOR NAND NOR NAND NAND NOR NAND NOR NAND NOR
NAND.

A met1 strap over the gates carries vin and meets every input through an
mcon. A second met1 strap joins the outputs and drops onto the inverter
input. The inverter output rises to a met2 pad labelled ``out``.

The trim mux is one row of a tap, the two mux4 cells with a tap between them,
the mux2 and a tap. Each data input leaves on a met2 column through the top
edge of the row. The trim lines enter on met3 tracks from the left edge, and
the two mux4 outputs reach the mux2 on met3 tracks in the same row. Thimux
assigns the four tracks by a search that rejects any stub or pad that comes
closer than the spacing rule to another net, and fails when no assignment
exists.

The slice places the mux row at the bottom and the eight blocks above it,
candidate k in row k + 1, with every second row flipped so that neighbours
share a rail. Each candidate output goes from its block's met2 pad up to a
met3 track in the middle of its own row and down a met2 column into its mux
input. vin runs up the left edge on met2, with a via1 on every vin strap. The
ports and the nets ``blk0`` to ``blk7`` and ``cand0`` to ``cand7`` are
labelled on metal in the top cell, so that benches can probe them in the
extracted netlist.

Supply network
~~~~~~~~~~~~~~

vdd enters on a met3 column at the left edge and vss on a met3 column past
the right end of the blocks, both 2.90 um wide, just under the 3 um above
which the wide-metal spacing of met3 applies. Each column feeds met3 straps
over the rails of its net, so the straps of the two nets interleave like the
teeth of two combs and never cross. A strap reaches from its rail to 0.30 um
from the candidate tracks of the rows on either side, which makes it 1.79 um
wide. The strap of the mux's top rail must clear the mux's highest track, so
it is 0.86 um wide and sits above the rail, and the strap of the top rail
stops at the slice edge (1.135 um). The bottom rail carries only the mux and
is drawn in met1 to the vss column. Via stacks (one via1 and one via2) join
each strap to its rail every 0.69 um wherever they clear the candidate
columns and the vin column, which leaves at most 2.07 um between two stacks.

The supply network is sized from a hand calculation of the static drop with
the input at mid-scale, at tt. Every slot is taken to hold a gate that draws
9 uA, the supply budgets' estimate for one gate at tt with vin at mid-scale,
which was not simulated here. The inverters, the mux, the taps and the fill
are not counted. Each column is taken to be fed at one end only, the end
that gives the larger drop (the bottom for vss, either end for vdd). The drop
to a gate is the sum of four parts:

- the column from the feed to the strap of the gate's rail;
- the strap from the column to the gate;
- one via stack, which carries the current of half the rail length to the
  next stack on either side (at most 1.38 um of both rows);
- the met1 rail between two stacks.

For the column and the strap, a conductor of width w and sheet resistance R
that feeds loads I at distances d along it drops
R / w × sum(I × min(d, D)) at distance D. A strap between two block rows
carries the gates of both rows, the straps of the bottom block rail and of
the top rail one row each. The sheet and via resistances are the typical
values of the extraction section of the PDK's Magic technology file
(``libs.tech/magic/sky130A.tech`` in ``sky130A``), which lists them in
milliohms per square and per cut.

.. list-table:: Inputs of the drop calculation
   :header-rows: 1

   * - input
     - value
   * - gate current, tt, vin at mid-scale
     - 9 uA
   * - met1 and met2 sheet resistance
     - 0.125 Ohm/sq
   * - met3 sheet resistance
     - 0.047 Ohm/sq
   * - via1, via2
     - 4.5 Ohm, 3.41 Ohm a cut
   * - row height, gate slot, tap, inverter
     - 2.72 um, 2.30 um, 0.46 um, 1.38 um
   * - met1 rail width
     - 0.48 um
   * - supply column width (met3)
     - 2.90 um (before: 0.40 um of met2)
   * - strap width (met3)
     - 1.79 um between block rows, 0.86 um over the mux's top rail

Before this network the slice had a met2 column of 0.40 um for each supply at
the left edge, one via1 onto each rail and no straps, so every rail carried
its rows' whole current from the left end. The largest drop of both layouts
falls on the vss rail between candidates 6 and 7, at the far end of the rail
from the vss column.

.. list-table:: Largest supply drop with the input at mid-scale, tt (mV)
   :header-rows: 1

   * - layout
     - slots
     - column
     - vias
     - strap or rail
     - total
   * - before
     - 12
     - 3.67
     - 0.97
     - 0.80
     - 5.44
   * - before
     - 24
     - 7.34
     - 1.94
     - 3.21
     - 12.50
   * - after
     - 12
     - 0.19
     - 0.09
     - 0.09
     - 0.37
   * - after
     - 24
     - 0.39
     - 0.09
     - 0.33
     - 0.81

After the change the rail between two stacks adds about 1 uV. The strap part
grows with the square of the row length and the column part with the slot
count, so the drop stays under 1 mV up to 28 slots (0.99 mV) and passes it at
29 (1.04 mV). The drop has not been checked by an extraction with wire
resistance or by a simulation.

A slice of 24-slot blocks was drawn once from a bank case of its own
(``tests/cases/bank_gates24.dict``, output 4 with ``gates_max`` 24) and passed
DRC, LVS and extraction in ``signoff run`` on a copy of the configuration
that listed its cells. The slice is 61.40 um by 24.48 um, against 32.88 um by
24.48 um for 12 slots.

Transitions after extraction
----------------------------

The ``slice`` bench sweeps vin on the extracted ``tslice`` with the trim code
at 0. A coarse sweep in 10 mV steps over 0 V to vdd finds the window of the
eight crossings, and a fine sweep in 0.5 mV steps covers that window plus
10 mV on each side. Each transition is the vin at which a candidate's
inverter output (``cand0`` to ``cand7``) crosses vdd/2. The figures below
come from ``signoff run signoff/tflash_sky130.toml`` (its
``spec/values.csv``), at 27 C. They are stretch rows and gate nothing.

.. list-table:: Candidate transitions of tslice (mV)
   :header-rows: 1

   * - code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 774.16
     - 766.48
     - 776.41
     - 692.75
     - 859.76
   * - 1
     - 783.73
     - 774.31
     - 788.56
     - 702.09
     - 869.81
   * - 2
     - 790.43
     - 779.77
     - 797.14
     - 708.61
     - 876.86
   * - 3
     - 798.41
     - 786.26
     - 807.45
     - 716.37
     - 885.29
   * - 4
     - 808.25
     - 794.22
     - 820.26
     - 725.91
     - 895.70
   * - 5
     - 816.29
     - 800.73
     - 830.83
     - 733.71
     - 904.25
   * - 6
     - 828.95
     - 810.94
     - 847.57
     - 745.96
     - 917.71
   * - 7
     - 835.67
     - 816.37
     - 856.51
     - 752.46
     - 924.88

At tt every transition lies 5.68 to 5.75 mV above the block switching point
of the composition table. The inverter output crosses vdd/2 where the block
output reaches the inverter's own switching point rather than vdd/2, and the
block needs that much more input to get there. At sf and fs the window moves by about 80 mV, and the ideal point of
output 4 moves with it. Measured against each condition's own ideal point
from its curves, the candidates span -0.84 to +0.86 LSB at sf 27 C and -0.90
to +0.83 LSB at fs 27 C, against -0.86 to +0.85 LSB at tt. Holding the step
and the window at all fifteen corner and temperature conditions is the bank
builder's work and stands on the pending list.

Run budget
----------

One slice run was timed outside sign-off, on the deck and extracted netlist
that ``signoff run signoff/tflash_sky130.toml`` wrote for the tt corner
(``build/signoff/tflash_sky130/spec/slice/tt``), with the kit's ngspice init
(``libs.tech/ngspice/spinit``, which selects the hsa compatibility mode as
sign-off does) copied beside it, ngspice 45 alone on the machine, and
``/usr/bin/time -v ngspice -b run.sp``.

.. list-table:: One extracted slice run at tt 27 C
   :header-rows: 1

   * - figure
     - value
   * - transistors
     - 776
   * - capacitors of the extraction
     - 1277
   * - DC points (coarse and fine sweep)
     - 181 + 161
   * - analysis time
     - 36.3 s (106 ms a point)
   * - wall time, model set-up included
     - 38.4 s
   * - peak memory (maximum resident set)
     - 579 MB

Inside ``signoff run`` the same deck reports 94 to 118 ms a point
(``slice.point_ms``) over the five corners. The same run without the kit's
init gives the same transitions with 5.6 s of analysis (16 ms a point), 16.4 s
of wall time and 763 MB, but sign-off does not run it that way.
Seven such slices hold about 5,400 transistors, and a deck that holds all of
them at once grows faster than linearly in time and memory, so the calibrate
session of the converter must be planned slice by slice (finding S4 of the
design review).

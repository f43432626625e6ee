Slice of one output
===================

A slice holds the eight candidate threshold blocks of one converter output and
the 8:1 trim mux that selects one of them. Thimux writes the netlists and the
Magic layout of every cell of the bank (Trim bank reference): the blocks, the
mux, the seven slices and tflash3. This page describes the SKY130 cells, with
the slice of output 4 (``tslice4``) as the example and the one that the slice
bench measures.

Cells
-----

``tblk_aAbB``
  A tied NAND4 cells and B tied NOR4 cells (``sky130_fd_sc_hd__nand4_1``,
  ``__nor4_1``) whose outputs are joined on ``blk``, then one ``__inv_1``.

``tmux8``
  Two ``__mux4_1`` cells for codes 0 to 3 and 4 to 7 and a ``__mux2_1`` that
  picks between them. Code k selects data input ``dk``.

``tsliceN``
  The slice of output N: eight ``tblk`` candidates, candidate k driving
  ``dk`` of one ``tmux8``.

``tflash3``
  The seven slices on one vin, slice N driving ``therm[N-1]`` from
  ``trim(N-1)[2:0]``.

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

.. list-table:: Ports of tsliceN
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

.. list-table:: Ports of tflash3
   :header-rows: 1

   * - port
     - direction
     - description
   * - vin
     - in
     - analog input, on every slice
   * - trim0[2:0] to trim6[2:0]
     - in
     - trim code of outputs 1 to 7, bit 0 least significant
   * - therm[6:0]
     - out
     - thermometer code, therm[N-1] from the slice of output N
   * - vdd, vss
     - supply
     - 1.8 V

The netlists list the kit cells with their pins in the order of the kit's
SPICE view, and body pins (VPB, VNB) go to the rails. No subcircuit of the
project carries ``m=``. Repeated cells are repeated instances.

Composition choice
------------------

The candidates of every output come from ``thimux bank`` (Trim bank
reference). Those of output 4 are below, with their transitions on the
tt 27 C curves and the spread of the transition from the measured per-gate
mismatch (``doc/reports/bank_sky130.txt``). Codes 3, 4 and 5 are the ones
that the code search takes on the nominal curves, and the other five are the
cheapest compositions that keep the switching order.

.. list-table:: Candidates of output 4, SKY130, tt 27 C
   :header-rows: 1

   * - code
     - NAND4
     - NOR4
     - gates
     - transition (mV)
     - sigma (mV)
   * - 0
     - 0
     - 1
     - 1
     - 659.77
     - 13.32
   * - 1
     - 1
     - 3
     - 4
     - 751.87
     - 6.75
   * - 2
     - 1
     - 2
     - 3
     - 768.51
     - 7.83
   * - 3
     - 1
     - 1
     - 2
     - 798.41
     - 9.93
   * - 4
     - 6
     - 5
     - 11
     - 806.45
     - 4.29
   * - 5
     - 3
     - 2
     - 5
     - 816.30
     - 6.48
   * - 6
     - 2
     - 1
     - 3
     - 828.95
     - 8.58
   * - 7
     - 1
     - 0
     - 1
     - 947.45
     - 8.19

``thimux compare`` sweeps one block with its output free and compares the
transition at its inverter output with the curves. For tblk_a2b3 at tt
27 C they give 780.755 and 780.753 mV, and ``tests/curves.test`` repeats
the comparison against its 2 mV bound, but this is no
independent check of the method: with the output free, the block output
reaches the inverter threshold where the summed currents of its gates are
zero there, which is the curve method itself by Kirchhoff's law. The
agreement shows only that the instance counts and the threshold are right.
The independent checks are the threshold model against DC sweeps
(Threshold model reference), the transitions of the extracted slice below,
and the whole bank under mismatch (Trim bank reference).

Layout
------

A block is one row of kit cells: a tap, the gate slots in groups of five with
a tap after each group, the inverter and a closing tap. Every block of the
bank has as many slots as its largest block, and no fewer than 12, which the
met5 trunks of tflash3 need (the converter slots of the kit table). Slots
that a composition leaves empty take fill cells, so the blocks share one
width, the slices stack into a rectangle and a block that several outputs
use is drawn once. A block of 12 slots is 30.82 um wide, one of 14 slots
(the SKY130 bank, whose largest block is ``tblk_a13b1``) 35.42 um and one of
24 slots 59.34 um. The generator refuses a row in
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
each strap to its rail every 0.51 um, the via2 pad on met2 and the met2
spacing, wherever they clear the candidate columns and the vin column, which
leaves at most 2.04 um between two stacks (535 stacks a slice). The hand
calculation below was made on the first pitch of 0.69 um (393 stacks).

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
(``tests/cases/bank_gates24.dict``, output 4 with a block of 24 gates) and passed
DRC, LVS and extraction in ``signoff run`` on a copy of the configuration
that listed its cells. The slice is 61.40 um by 24.48 um, against 32.88 um by
24.48 um for 12 slots and 37.48 um by 24.48 um for 14.

Converter
~~~~~~~~~

tflash3 places the seven slices whole in two columns of four positions.
Outputs 1 to 4 fill the left column from the bottom and outputs 5 to 7 the
right one, whose top position stays empty. The slices of a column abut, and
those in the second and fourth positions are flipped. A slice has vss on its
bottom rail and vdd on its top rail, so the flip puts rails of one net
against each other at every boundary, vdd between the first and second
positions and vss between the second and third.

.. list-table:: Slice positions in tflash3 (lower left corner of the slice's outline)
   :header-rows: 1

   * - instance
     - column
     - x (um)
     - y (um)
     - flipped
   * - xslice1
     - left
     - 0.60
     - 1.00
     - no
   * - xslice2
     - left
     - 0.60
     - 25.48
     - yes
   * - xslice3
     - left
     - 0.60
     - 49.96
     - no
   * - xslice4
     - left
     - 0.60
     - 74.44
     - yes
   * - xslice5
     - right
     - 39.48
     - 1.00
     - no
   * - xslice6
     - right
     - 39.48
     - 25.48
     - yes
   * - xslice7
     - right
     - 39.48
     - 49.96
     - no

Seven slices of 37.48 um by 24.48 um fit two columns of four or three
columns of three. Two columns give an outline of 76.96 um by 99.16 um, a
ratio of 1.29, with one empty position, and the trim lines of the right
column cross one column of slices. Three columns of the 12-slot slices of
the first bank would have given 102.04 um by 74.68 um, a ratio of 1.37, but
13 % more area, two empty positions and trim lines that cross two columns.
Two columns were chosen for the smaller area and the shorter trim lines.

The trim lines enter at the left edge. Those of the left column run on met3
straight into the slice's own trim tracks. Those of the right column run on
met4 across the left column, which holds no met4 at those heights, drop
through a via3 in the 1.40 um gap between the columns and continue on met3
into the slice. Each trim line is labelled at the left edge and each therm
bit on its slice's output pad, both on metal painted in the top cell.

vin runs on a met2 trunk 0.30 um left of each column, and a via1 and a met1
stub reach the vin strap of every block row, 56 in all. A met2 line 0.45 um
above the bottom edge joins the two trunks, and the left trunk carries the
vin label.

The slice instances are named ``xslice1`` to ``xslice7`` as in the netlist,
and the nets that a slice labels keep their names below it. ``signoff
extract`` writes a flat netlist, in which net n of instance xsliceN is named
``xsliceN_n``. Candidate 5 of output 3 is therefore ``xslice3_cand5``, and a
bench that instantiates the extracted converter as ``xdut`` probes it as
``v(xdut.xslice3_cand5)``. The block outputs are ``xsliceN_blk0`` to
``xsliceN_blk7``.

The extracted tflash3 holds 2,304 transistors, the sum of its slices, and
5,564 capacitors (``signoff run`` on 2026-12-25). DRC, LVS and extraction of
all 26 cells of the bank take about 36 s in ``signoff run``.

``thimux layout`` prints the outline and the share of it that no kit cell
other than fill covers, summed over the drawn instances.

.. list-table:: Outline of tflash3
   :header-rows: 1

   * - figure
     - value
   * - outline
     - 76.96 um by 99.16 um
   * - area
     - 7631.4 um2
   * - kit cells other than fill
     - 2327.2 um2
   * - share taken by fill
     - 69.5 %

Most of the fill lies in the blocks, whose 14 slots hold 1 to 14 gates, so
fill takes 64 % of the slices themselves. The empty position adds 12.0 % of
the outline and the vin channel, the gap between the columns and the bottom
margin 3.8 %.

Converter supply
~~~~~~~~~~~~~~~~

vdd is fed from a met5 bus 32 um high along the top edge and vss from one
along the bottom edge, and each bus is the port of its net. The buses lie
over the slices, so their height costs no area. From each bus a met5 trunk
runs over every slice column of its net, the vdd trunk over the slices' vdd
columns at their left edge and the vss trunk over their vss columns at their
right edge. The two trunks of a column take its whole width but the met5
spacing between them (17.79 um each on the SKY130 bank), and a trunk stops
1.60 um, the met5 spacing, short of the other net's bus. Under each trunk a
met4 plate of the trunk's width covers the height of that net's supply
columns in the column, the parts under the other net's bus included, and
is joined to the trunk by a via4 array wherever the two overlap and to
every supply column by a via3 array wherever a strap of its net meets the
column. Where two slices share a rail their two straps take one array, and
the strap over the mux's top rail takes none, since it is shorter than the
1.20 um that the kit table gives as the least length of a via3 array. Magic's
resistance extraction joins a whole via array at one node in its middle, so
a single array over the column's length fed each column at one height, and
the column carried the current of two or three slices to it. In the left
column the plates stop 0.40 um, the spacing of met4 wider than 3 um, short
of the met4 trim lines of the right column. The kit table gives 15 um as
the least trunk width, and the layout fails where the slices leave less.

The converter is extracted with wire resistance (``parasitics = "rc"`` in
``signoff/tflash_sky130.toml``), so the idd bench simulates the drop (Converter
reference, Supply drop). The largest current of every corner and
temperature is that of ff 125 C, 5.27 mA at mid-scale. The part of the drop
that the straps add is found with ``make straps``, which simulates each slice
alone from a resistance extraction of its own at the same input, codes and
condition and takes the drop at each candidate inverter of the slice alone
from the drop at the same inverter in tflash3. The difference is nearly the
same for every inverter of a slice, so it is the straps' share and not that
of the slice's own network. The table gives the largest of each slice.

The right column's vdd plate feeds each supply column through a via3 array
at every junction of a strap with the column. Slice 5's column, 2.9 um wide
from 3.755 to 25.72 um, takes arrays at 9.16, 14.60, 20.04 and 25.48 um, the
last shared with slice 6. Each array is 2.6 um by 1.4 um and holds 28 cuts,
0.122 Ohm at 3.41 Ohm a cut. The strap over the mux's top rail takes none.


.. list-table:: Drop across the converter straps, ff 125 C, mid-scale, ``make straps`` on the sign-off run of 2026-12-26 04:38 (mV)
   :header-rows: 1

   * - slice
     - current alone (uA)
     - vdd
     - vss
   * - 1
     - 102.0
     - 0.111
     - no probe
   * - 2
     - 691.5
     - 0.119
     - 0.042
   * - 3
     - 837.1
     - 0.101
     - 0.167
   * - 4
     - 1214.9
     - 0.124
     - 0.157
   * - 5
     - 1231.2
     - 0.289
     - 0.041
   * - 6
     - 941.9
     - 0.233
     - 0.039
   * - 7
     - 255.0
     - no probe
     - 0.083

The largest vdd drop still falls on slice 5, at the far end of the right
column from the vdd bus. The largest vss drop now falls on slice 3, and the
two add up to 0.455 mV, against 0.777 mV on the layout of 97921e2 and the
1 mV of finding R8 (design review). The whole report, at the ten conditions
of the idd bench, is ``doc/reports/straps_sky130.txt``.

Hand calculation and mesh
.........................

On the layout of 97921e2 each column had one via3 array along its whole
length. The drop to the middle of slice 5's vdd column at ff 125 C was
0.323 mV by hand, 0.324 mV on the resistor mesh and 0.420 mV from ``make
straps``. The difference lay in the extraction. Magic's resistance network
joins a whole via array at one node, so slice 5's column was fed at a single
height, the top of the slice, where the arrays of slices 5 and 6 met, and
carried the slice's current down its own met3 alone (Rw5083, 0.0887 Ohm for
5.44 um). This led to the arrays at the junctions.

The drop is worked at the same point on the new layout, with the currents of
the slices alone from the table above. Both methods take the typical values
of the extraction section of the Magic technology file of sky130A, 29
milliohms per square for met5, 47 for met4 and met3, 3.41 Ohm a via3 cut and
0.38 Ohm a via4 cut, and both draw each slice's current evenly along its
column.

The hand calculation (``tclsh doc/reports/straps_hand.tcl 102.0 691.5 837.1
1214.9 1231.2 941.9 255.0``, run on 2026-12-26 at 04:37) keeps the path of
the old layout down the bus, trunk and plate. The plate now hands slice 5's
current to the column at the four arrays. The array at 14.60 um, nearest the
middle of the column at 14.74 um, feeds the column from halfway to the array
below to halfway to the one above, 5.44 of its 21.965 um, or 0.305 mA. The
plate beside the arrays feeds them sideways, and that drop is taken as if
the draw were even along the plate's edge. The column meets the plate only at
the arrays, but the arrays hand it its share of the flow within about 6 um,
so it is still counted in parallel with the plate.

The mesh (``python3 doc/reports/straps_mesh.py build/sky130/gds/tflash3.gds``
with the same currents, on the GDS of the sign-off run at 87293f8, run on
2026-12-26 at 04:37) lays cells of 0.25 um over met3, met4 and met5 and
solves its 100,081 nodes with ngspice on one thread in 4.2 s. It also
reads the plate over and the column under the via3 array nearest the middle
of the column. At 0.5, 0.25 and 0.125 um it gives 0.335, 0.355 and
0.371 mV, the steps being the spreading at the port.

.. list-table:: vdd drop from the port to the middle of slice 5's column, ff 125 C, by hand and on the mesh of 0.25 um (mV)
   :header-rows: 1

   * - stretch
     - current (mA)
     - hand
     - mesh
   * - port to the trunk at the top of the plate (74.68 um)
     - 5.274, then 2.428
     - 0.155
     - 0.159
   * - trunk and plate to the end of the trunk (33.6 um)
     - 2.428 to 1.590
     - 0.099
     - 0.100
   * - plate and slice 6's column to the top of slice 5 (25.72 um)
     - 1.590 to 1.252
     - 0.025
     - 0.027
   * - plate and slice 5's column to its middle (14.74 um)
     - 1.252 to 0.616
     - 0.023
     - 0.023
   * - across the plate to the via3 array at 14.60 um
     - 1.231
     - 0.009
     - 0.011
   * - through the array (28 cuts) into the column
     - 0.305
     - 0.037
     - 0.036
   * - total
     -
     - 0.350
     - 0.355

The array now carries a quarter of the slice's current through 28 cuts, where
the strip of 385 cuts carried all of it, so the last step grew from 0.011 to
0.037 mV. The stretches above it are unchanged within 0.002 mV.

Comparison with the extraction
..............................

The hand calculation gives 0.350 mV and the extraction 0.289 mV, 21 % apart,
and the mesh agrees with the hand calculation to 0.005 mV. The extraction is
now the lower figure. To find where, tflash3 was extracted again at 87293f8
(``signoff extract signoff/tflash_sky130.toml tflash3``, 2026-12-26 04:38,
28 s), whose vdd resistors under 1 Ohm match the sign-off run's netlist by
name and value. The idd deck of the sign-off run at ff 125 C was run again
on that netlist, drawing the same 5270.3 uA. Sign-off folds most inner nodes
of Magic's network into the netlist, so the nodes of the plate were solved
from Magic's own network with the nodes that the netlist keeps held at their
simulated potential. The mesh gives the mean over the plate's width, and the
extraction a single node at the column's middle line.

.. list-table:: vdd drop on the path to slice 5's column, ff 125 C, mesh of 0.25 um and extraction (mV)
   :header-rows: 1

   * - point
     - mesh
     - extraction
     - Magic's resistors on the way
   * - trunk and plate at 54.14 um
     - 0.207
     - 0.099
     - R3949, 0.0407 Ohm, from the port
   * - plate at 41.80 um
     - 0.236
     - 0.171
     - R3963, 0.0331 Ohm
   * - plate at 20.04 um
     - 0.299
     - 0.249
     - R3962, R3961, R3960 and R3959, 0.0149 Ohm each
   * - column at 14.60 um
     - 0.355
     - 0.291
     - R3958, 0.0633 Ohm, and R3953, 0.0320 Ohm

Most of the difference lies at the port. Magic keeps one node, n8737 at
(48.525, 54.14) um, for the whole trunk and plate of the right column and
joins it to the port by R3949. Neither the spreading from the port nor the
bus and the upper trunk appear in that resistor, and the extraction is
0.066 mV under the mesh by the plate at 41.80 um. In the sign-off netlist
that node is folded away, and the port reaches slice 6's column at 36.36 um
through Rw5072 (0.1315 Ohm). The spreading at a point port depends on how
the supply is brought to the bus, which the layout does not draw, and the
hand calculation and the mesh both take it for a port of 0.05 um radius.

Below 41.80 um the extraction's errors nearly cancel. Down to the plate at
20.04 um it drops 0.016 mV more than the mesh. The arrays at 20.04, 25.48 and
36.36 um are extracted at their 0.1223 Ohm (R3954, R3955 and R3957), but the
plate below 20.04 um and the arrays at 14.60 and 9.16 um have no resistors of
their own. A single node at 14.60 um, n6260, stands for them. It is joined to
the plate at 20.04 um by R3958, to the column at 14.60 um by R3953 and to the
column at 9.16 um by R3990 (0.0357 Ohm), so the drop from the plate at
20.04 um to the column at 14.60 um is 0.042 mV, where the mesh finds
0.056 mV. The column node at 14.60 um reads 0.291 mV, close to the 0.289 mV
of ``make straps``.

The extraction is therefore the figure that is off. It understates the drawn
path to slice 5 by about 0.06 mV, nearly all of it at the port, and the hand
calculation is held to the mesh.

Slice 5 has the largest vdd figure in both. The mesh gives 0.223, 0.232,
0.210, 0.209 and 0.299 mV at slices 1, 2, 3, 4 and 6, and ``make straps``
gives less at every slice that it probes. supply_drop_hot stays judged on
sign-off's extraction, and no figure of the hand calculation or the mesh
replaces it.

vss was not worked by hand, and the extraction's vss path was not traced.
The mesh with ``--net vss`` (same run) gives 0.198 mV at slice 5 against
0.041 mV from ``make straps``, and its largest figure, 0.355 mV, falls on
slice 4, where ``make straps`` has its largest on slice 3 (0.167 mV). The vss
port lies at (48.475, 16.00) um, over slice 5. Taken at the mesh's figure,
the vss straps would add about 0.2 mV to slice 4's vss drop, which would put
supply_drop_hot at about 1.0 mV in place of the extraction's 0.810 mV. The
row is judged on the extraction, and the vss path is an open item of this
reference until it is traced.

Before this network the trunks were 15 um wide, met4 lay only over each
supply column where it met the trunk, and the buses were 16 um high. The
straps had been sized by hand for 4 mA at tt with each bus fed at its far
end, 0.49 mV a net. With the resistance extraction at ff 125 C that layout
dropped 0.83 mV on vdd and 0.65 mV on vss from the ports to the candidate
inverters, 1.48 mV together.

Each layout below was run once through the idd bench at ff 125 C in
``signoff sim``, the first five on a copy of the configuration and the last
three on the configuration itself, and the one with buses of 32 um also in
the sign-off run. The layouts with buses of 16, 24 and 40 um had trunks of
17.75 um.

.. list-table:: supply_drop at ff 125 C for each layout that was tried (mV)
   :header-rows: 1

   * - layout
     - vdd
     - vss
     - together
   * - trunks 15 um, met4 only over the columns, buses 16 um
     - 0.832
     - 0.646
     - 1.478
   * - trunks across the column, met4 plates, buses 16 um
     - 0.703
     - 0.605
     - 1.308
   * - the same, buses 24 um
     - 0.646
     - 0.550
     - 1.196
   * - the same, buses 32 um
     - 0.622
     - 0.489
     - 1.110
   * - the same, buses 40 um
     - 0.612
     - 0.519
     - 1.131
   * - buses 32 um, slice via stacks every 0.51 um
     - 0.601
     - 0.479
     - 1.080
   * - buses 32 um, a via3 array at every strap of a column
     - 0.489
     - 0.351
     - 0.840
   * - both (kept)
     - 0.468
     - 0.341
     - 0.810

Transitions after extraction
----------------------------

Every slice has a sign-off bench of its own (``slice1`` to ``slice7``). It is
a command bench of cell tflash3 that runs ``thimux transitions`` on the
resistance extraction of the converter that sign-off passes in
``SIGNOFF_NETLIST``, and cuts slice N from it with its wiring in the reduced
view of the trim bench (Calibration reference, Slices from the extracted
converter), so that both benches see the same slice. Given a netlist that
holds ``tsliceN`` itself, as a capacitance-only extraction of the slice or,
with ``--schematic``, the slice down to the kit cells, the bench sweeps that
subcircuit as it stands. ``-view full`` cuts the full view instead, which
``make reduction`` uses.

The command writes its deck in ``SIGNOFF_DIR`` from the header of sign-off,
the slice and the sources, and starts one ngspice on it in pipe mode
(``ngspice -p``, one thread) under the start-up file of sign-off, which sets
the kit's hsa compatibility mode. The sweeps are sent to that ngspice one step
after another, so both stages of a slice run on the same circuit and, under
mismatch, on the same sample. Each sweep is written with ``wrdata``, and the
brackets, crossings and figures are worked out in Tcl. A transition is the vin
at which an output crosses vdd/2, interpolated linearly between the two points
either side.

Stage 1 measures the transition of every candidate (``cand0`` to ``cand7``)
with the trim code at 0:

- the curves of the run's corner, temperature and supply give each
  candidate's predicted transition, and its window is that point plus and
  minus 6 mV, widened outward to a 3 mV grid and held inside 0 V to vdd;
- windows that overlap or lie up to three grid steps apart share one coarse
  sweep in 3 mV steps, because each sweep starts with an operating point that
  costs two to three points;
- a candidate whose output does not cross vdd/2 inside its window fails the
  run, and the message names the slice, the candidate and the window, which
  is never widened;
- each candidate is then swept in 0.5 mV steps over the coarse step in which
  it crossed, plus one fine step at either end. A crossing that lies on a
  coarse point to within the solver's tolerance can otherwise fall just
  outside the step, since the fine sweep reaches that point by another path.

The margin is set by the distance between the extracted transitions and the
curves. It is largest for the pure NAND4 block at ff, which lies 2.98 to
3.07 mV below the curves in the slices of outputs 2 to 7 at 27 C. The
margin of 6 mV is about twice that distance, and the grid adds up to one
more step. Under mismatch the transitions move by their own sigma (4.3 to
13.3 mV at tt 27 C on output 4), so a calibration under mismatch must widen
each window by its candidate's spread. ``thimux::transitions::open_slice``
takes one margin or one a candidate (``-margin_mv`` sets one for all).

Stage 2 applies each trim code k on the trim sources (``alter`` in the same
run) and sweeps vin in 0.5 mV steps from 3 mV below to 3 mV above the
transition of candidate k. The transition of ``out`` at code k is its
crossing of vdd/2 in that sweep. The bench applies all eight codes, and
``thimux::transitions::stage2`` takes any set of codes with the centre of each
sweep, so that a calibration can apply only the codes that its search
chose. The deck keeps the seed of the sign-off header, or a seed given to
``open_slice`` replaces it, so that every slice deck holds exactly one
``.option seed``.

The bench then names the candidate whose transition lies nearest to ``out``
at every code (``thimux::transitions::nearest``), a tie going to candidate k.
A code whose nearest candidate is another one fails the run, and the message
names the slice, the code, ``out``, the nearest candidate and its distance.
Two candidates that lie within 2 mV of each other (the limit of the
``sliceN_mux_err`` rows, ``mux_limit`` in ``thimux/transitions.tcl``) cannot
be told apart through ``out``, and a code that reaches the other one of such a
pair passes. The bench prints a line for each such pair ahead of its figures
and counts the pairs in ``mux_close``::

    note: candidates 3 and 4 lie 0.41 mV apart, within the 2 mV mux limit, and out cannot tell them apart

Sign-off reads only the lines of the form ``name = number``, and the notes
stay in the run's ``command.log``. The eight candidates of outputs 1 and 7
are equal pure blocks, which puts all 28 pairs of those slices within the
limit, and the check passes there by design.

The check is aimed at a neighbour that lies between 2 mV and about 3 mV from
candidate k. ``out`` still crosses inside the sweep when the code reaches
such a neighbour, and ``mux_err_mv`` would read the distance less the offset
of the mux, barely over its limit. A neighbour farther away leaves ``out``
without a crossing, which fails the run already.

.. list-table:: Figures of the slice benches
   :header-rows: 1

   * - figure
     - description
   * - t0_mv to t7_mv
     - transition of candidate k, trim code 0
   * - out0_mv to out7_mv
     - transition of out at trim code k
   * - mux_err_mv
     - largest \|out_k - t_k\| over the eight codes
   * - mux_close
     - pairs of candidates within 2 mV of each other, which ``out`` cannot
       tell apart
   * - points
     - DC points of both stages
   * - point_ms
     - analysis time of ngspice (``rusage time``) over the points, the
       operating point at the start of each sweep included
   * - seconds
     - wall time of the ngspice run from start to exit, model set-up included

Each figure of output N is the row ``sliceN_`` followed by the figure
(``slice3_t5``, ``slice3_point_time``). The rows ``slice_mux_err`` (output 4)
and ``sliceN_mux_err`` (the other outputs) hold the largest error to 2 mV at
every corner, and every other slice row is a stretch row. A code that
selects another candidate moves ``out`` by at least the smallest step between
two candidates of that slice. On the curves of the bank, and apart from the
equal candidates of outputs 1 and 7, the smallest step is 6.13 mV at 27 C,
4.18 mV at -40 C and 3.46 mV at -40 C and 1.62 V, each between candidates 1
and 2 of output 3 at ss.

The command exits non-zero and prints no figure when ngspice prints an error
line or a failed measure, when it exits before the last step, when a data
file holds a value that is not a number, lacks a column or stops short of its
sweep, when a candidate or ``out`` does not cross, when ``out`` at a code lies
nearest a candidate more than 2 mV from the addressed one, and when the log
lacks the analysis time. Two copies of the extracted ``tslice4`` netlist were
run by ``thimux transitions`` at tt. With ``cand3`` tied to vss through 1 Ohm the run
stopped on candidate 3 and its window (792 to 807 mV). With trim[0] and
trim[2] swapped at the subcircuit's ports it stopped at code 1, where ``out``
did not cross within 3 mV of candidate 1.

With the check of the nearest candidate in place, ``signoff sim`` ran the
extracted ``tslice6`` at ss and -40 C and the extracted ``tslice1`` at tt and
27 C. Every code of ``tslice6`` lay nearest its own candidate, 0.25 mV from
it, and no pair was close (``mux_close = 0``). Its closest candidates are 1
and 2, 9.37 mV apart, and candidates 5 and 6 lie 31.66 mV apart. ``tslice1``
printed a note for each of its 28 pairs, all 0.00 mV apart, and passed with
``mux_close = 28`` and ``mux_err_mv`` at 0.25 mV.

The command bench replaced a deck bench of output 4 that swept the whole
input range in 10 mV steps and the whole window of the slice in 0.5 mV steps
(898 points). Both ran on ``tslice4`` of an earlier bank, extracted on its
own, at tt in ``signoff sim``, the deck bench on a copy of the configuration
that still held it. Their sixteen transitions agree to within 0.0005 mV, and
``mux_err_mv`` is 0.2503 and 0.2500. At ss, ff, sf and fs the command bench
agreed with the figures of the deck bench to within 0.01 mV, and the largest
error of ``out`` was the same at every corner.

The figures below come from the sign-off run of 2026-12-26 04:38 at 27 C, on
slice 4 cut from the resistance extraction of tflash3 in the reduced view.
``make slice-report`` sets the figures of every slice beside the curves in
``doc/reports/slice_sky130.txt``, which also gives the candidate nearest to
``out`` at every code and the close pairs of each corner.

.. list-table:: Candidate transitions of tslice4, sign-off run of 2026-12-26 04:38, 27 C (mV)
   :header-rows: 1

   * - code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 659.65
     - 668.94
     - 642.58
     - 578.89
     - 742.91
   * - 1
     - 751.17
     - 747.63
     - 748.04
     - 670.21
     - 835.83
   * - 2
     - 768.09
     - 761.54
     - 769.17
     - 686.79
     - 853.49
   * - 3
     - 798.62
     - 786.29
     - 808.46
     - 716.53
     - 885.62
   * - 4
     - 806.85
     - 792.90
     - 819.28
     - 724.51
     - 894.33
   * - 5
     - 816.93
     - 800.98
     - 832.64
     - 734.28
     - 905.04
   * - 6
     - 829.85
     - 811.34
     - 849.85
     - 746.77
     - 918.79
   * - 7
     - 947.52
     - 910.28
     - 999.72
     - 860.28
     - 1043.98

Each transition lies where the block output reaches the inverter's own
threshold, not vdd/2. The bank's curves hold the gate outputs at the
inverter threshold of each condition, so they include that offset (Trim bank
reference). Against those curves the transitions above lie within -0.70
to +0.90 mV at tt, -0.85 to -0.06 mV at ss, -0.72 to +0.81 mV at sf and
-0.66 to +1.08 mV at fs. At ff they lie within -1.36 to +0.55 mV, apart
from the pure NAND4 block at 3.06 mV below. The sign-off corners ss and ff
carry the high and the low passive corner, which the curves do not, and
these differences were not traced further.

Measured against each condition's own ideal point of output 4, the two
candidates that the code search takes there (codes 3 and 4) lie at -0.10
and +0.07 LSB at tt 27 C, -0.07 and +0.10 at sf and -0.16 and +0.02 at fs
(``doc/reports/slice_sky130.txt``).

.. list-table:: Transitions of out through the trim mux, sign-off run of 2026-12-26 04:38, 27 C (mV)
   :header-rows: 1

   * - code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 659.40
     - 668.69
     - 641.83
     - 578.14
     - 743.16
   * - 1
     - 750.92
     - 747.38
     - 747.29
     - 669.46
     - 836.08
   * - 2
     - 767.84
     - 761.29
     - 768.42
     - 686.04
     - 853.74
   * - 3
     - 798.37
     - 786.04
     - 807.71
     - 715.78
     - 885.87
   * - 4
     - 806.60
     - 792.65
     - 818.53
     - 723.76
     - 894.58
   * - 5
     - 816.68
     - 800.73
     - 831.89
     - 733.53
     - 905.29
   * - 6
     - 829.60
     - 811.09
     - 849.10
     - 746.02
     - 919.04
   * - 7
     - 947.27
     - 910.03
     - 998.97
     - 859.53
     - 1044.23
   * - largest \|out - t\|
     - 0.25
     - 0.25
     - 0.75
     - 0.75
     - 0.25

Note that ``out`` steps from rail to rail within 10 uV of input, because the
mux cells add gain after the candidate. A 0.5 mV sweep therefore reads the
transition of ``out`` as the middle of the step in which it switched. The
points of each code's sweep lie on the candidate's own transition, so a
reading of 0.25 mV means that ``out`` switched less than 0.5 mV from the
candidate, and 0.75 mV means 0.5 to 1 mV. ``out`` switches where the
candidate output reaches the input threshold of the mux cells rather than
vdd/2, so the offset moves the transitions of ``out`` together and barely
changes the steps between codes. On the slice of the earlier bank, DC sweeps
in 10 uV steps around codes 0 and 7 put the offset at -0.36 mV (tt), -0.22
(ss), -0.80 to -0.84 (ff), -0.74 to -0.76 (sf) and +0.03 (fs). They were not
rerun on this slice.

Run budget
----------

Every slice bench was run at tt, ss and ff, three runs at a time on a
machine of 8 cores. The extracted ``tslice4`` ran in
``signoff sim signoff/tflash_sky130.toml slice4 --corner tt,ss,ff -j 3``, and
the other slices ran on their schematics in
``signoff sim signoff/tflash_sky130.toml slice1 slice2 slice3 slice5 slice6 slice7 --corner tt,ss,ff --schematic -j 3``
on a copy of the configuration whose cell list held those slices.

.. list-table:: Slice benches at 27 C (tt / ss / ff)
   :header-rows: 1

   * - output
     - netlist
     - transistors
     - points
     - ms a point
     - seconds
   * - 1
     - schematic
     - 296
     - 222 / 223 / 224
     - 25.4 / 25.7 / 24.1
     - 6.79 / 6.86 / 6.42
   * - 2
     - schematic
     - 352
     - 220 / 223 / 222
     - 32.0 / 37.1 / 41.7
     - 8.19 / 9.60 / 10.59
   * - 3
     - schematic
     - 288
     - 216 / 218 / 217
     - 25.8 / 29.3 / 25.8
     - 6.84 / 7.54 / 6.74
   * - 4
     - extracted
     - 264
     - 222 / 220 / 228
     - 27.5 / 24.6 / 25.3
     - 7.24 / 6.34 / 6.88
   * - 5
     - schematic
     - 296
     - 220 / 221 / 223
     - 29.1 / 28.2 / 29.1
     - 7.66 / 7.41 / 7.56
   * - 6
     - schematic
     - 344
     - 219 / 222 / 221
     - 30.7 / 40.1 / 38.6
     - 7.88 / 10.19 / 9.96
   * - 7
     - schematic
     - 288
     - 222 / 223 / 224
     - 33.9 / 36.1 / 28.9
     - 8.71 / 8.97 / 7.51

A slice takes 216 to 228 points, of which 104 are the eight sweeps of stage
2. The time a point grows with the transistor count (outputs 2 and 6 are the
largest) and with the load on the machine: seven runs of the bench on the
extracted ``tslice4`` at tt gave 23.2 to 36.2 ms a point. Model set-up adds
about 1 s to each run. The largest resident set of one run (the command and
its ngspice, ``/usr/bin/time -v``) was 347 MB, because an interactive ngspice
keeps the plot of every sweep.

The deck bench that this bench replaced and the command bench were run one
after the other at tt, one run at a time. The deck bench took 898 points and
24.2 s of analysis (26.9 ms a point), and ``signoff sim`` 27.3 s in all. The
command bench took 222 points and 7.0 s (26.5 ms a point), and
``signoff sim`` 9.4 s.

The calibration runs stage 1 on every slice and stage 2 with one code a
slice. In the shape of this bench (``open_slice``, ``stage1``, ``stage2``
with code 3 and ``close_slice`` of ``thimux::transitions``), run three times
in a row on the extracted ``tslice4`` at tt, stage 1 took 118 points and
the run 131, in 3.8 to 4.9 s each, so seven slices would take 27 to 34 s
against the 30 s that one calibrate session may take on one core. The trim
bench therefore ramps the input in a transient instead of sweeping it in DC
(Calibration reference).

A deck that holds several slices at once grows faster than linearly in time
and memory, so the calibrate session of the converter is planned slice by
slice (finding S4 of the design review).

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

A block is one row of kit cells: a tap, twelve gate slots in groups of five
with a tap after each group, the inverter and a closing tap. Slots that a
composition leaves empty take fill cells, so every block of a slice has the
same width (30.82 um) and the blocks stack into a rectangle. A met1 strap
over the gates carries vin and meets every input through an mcon. A second
met1 strap joins the outputs and drops onto the inverter input. The inverter
output rises to a met2 pad labelled ``out``.

The trim mux is one row of a tap, the two mux4 cells with a tap between them,
the mux2 and a tap. Each data input leaves on a met2 column through the top
edge of the row. The trim lines enter on met3 tracks from the left edge, and
the two mux4 outputs reach the mux2 on met3 tracks in the same row. Thimux
assigns the four tracks by a search that rejects any stub or pad that comes
closer than the spacing rule to another net.

The slice places the mux row at the bottom and the eight blocks above it,
candidate k in row k + 1, with every second row flipped so that neighbours
share a rail. Met2 columns at the left edge carry vss, vdd and vin, with a
via1 on every rail and on every vin strap. Each candidate output goes from its
block's met2 pad onto a met3 track in its own row and down a met2 column into
its mux input. The ports and the nets ``blk0`` to ``blk7`` and ``cand0`` to
``cand7`` are labelled on metal in the top cell, so that benches can probe
them in the extracted netlist.

Transitions after extraction
----------------------------

The ``slice`` bench sweeps vin on the extracted ``tslice4`` with the trim code
at 0. A coarse sweep in 10 mV steps over 0 V to vdd finds the window of the
eight crossings, and a fine sweep in 0.5 mV steps covers that window plus
10 mV on each side. Each transition is the vin at which a candidate's
inverter output (``cand0`` to ``cand7``) crosses vdd/2. The bench then applies
each trim code k on the trim sources (``alter`` in the same run, which keeps
its mismatch) and sweeps vin in 0.5 mV steps from 3 mV below to 3 mV above
the transition of candidate k. The transition of ``out`` at code k is the vin
at which ``out`` crosses vdd/2 in that sweep.

.. list-table:: Figures of the slice bench
   :header-rows: 1

   * - figure
     - description
   * - t0_mv to t7_mv
     - transition of candidate k, trim code 0
   * - out0_mv to out7_mv
     - transition of out at trim code k
   * - mux_err_mv
     - largest \|out_k - t_k\| over the eight codes
   * - point_ms
     - analysis time per DC point (``benches/point_time.tcl``)

Every measure has its own name and a later line uses it, so a measure that
finds no crossing voids the run in sign-off. A failed ``dc`` leaves the
previous plot current, and a measure would then read the previous sweep.
Every measure after the coarse pass is therefore bounded to its own sweep
window (``from`` and ``to``), and the largest error is a single expression
over the eight codes, so no figure is printed from a sweep that did not run.
A copy of the bench with ``cand3`` tied to vss through 1 Ohm, run by
``signoff sim`` at tt and by ``signoff run --only spec`` at every corner,
printed no figure and gave no value for any slice row. A copy with trim[0]
and trim[2] swapped at the instance printed ``out0``, ``out2``, ``out5`` and
``out7``, found no crossing of ``out`` for codes 1, 3, 4 and 6 and gave no value
either. The slice rows are stretch rows, so a voided run shows only as
a note of the spec check and leaves the verdict as it was.

The figures below come from ``signoff run signoff/tflash_sky130.toml`` (its
``spec/values.csv``), at 27 C. They gate nothing.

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

.. list-table:: Transitions of out through the trim mux (mV)
   :header-rows: 1

   * - code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 773.91
     - 766.23
     - 775.66
     - 692.00
     - 860.01
   * - 1
     - 783.48
     - 774.06
     - 787.81
     - 701.34
     - 870.06
   * - 2
     - 790.18
     - 779.52
     - 796.39
     - 707.86
     - 877.11
   * - 3
     - 798.16
     - 786.01
     - 806.70
     - 715.62
     - 885.54
   * - 4
     - 808.00
     - 793.97
     - 819.51
     - 725.16
     - 895.95
   * - 5
     - 816.04
     - 800.48
     - 830.08
     - 732.96
     - 904.50
   * - 6
     - 828.70
     - 810.69
     - 846.82
     - 745.21
     - 917.96
   * - 7
     - 835.42
     - 816.12
     - 855.76
     - 751.71
     - 925.13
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
candidate, and 0.75 mV means 0.5 to 1 mV. At tt, ss and fs every code reads
0.25 mV. At ff and sf every code reads 0.75 mV, so there ``out`` misses the
candidate by more than 0.5 mV.

``out`` switches where the candidate output reaches the input threshold of
the mux cells rather than vdd/2. At tt that is about 0.78 V, and the
candidate output moves about 330 mV per mV of input there. A DC sweep in
10 uV steps around codes 0 and 7, run outside sign-off on each corner's deck
and extracted netlist with the kit's ngspice init, gives the offsets below.

.. list-table:: Offset of out from its candidate, 10 uV steps (mV)
   :header-rows: 1

   * - code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - -0.356
     - -0.226
     - -0.795
     - -0.755
     - +0.034
   * - 7
     - -0.356
     - -0.217
     - -0.836
     - -0.736
     - +0.034

Within a corner the offset of codes 0 and 7 differs by at most 0.041 mV, so
it moves the transitions of ``out`` together and barely changes the steps
between codes.

Run budget
----------

One slice run was timed outside sign-off, on the deck of the coarse and fine
sweeps alone and the extracted netlist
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

The same run without the kit's init gives the same transitions with 5.6 s of
analysis (16 ms a point), 16.4 s of wall time and 763 MB, but sign-off does
not run it that way.

The eight sweeps of ``out`` add 104 DC points to every corner. The table
gives the analysis time of each corner's run (``rusage time`` in its
``run.log``) in one ``signoff run -j 3`` on three cores with the current
bench, and in one run of the same kind with the coarse and fine sweeps alone.
The spec check took 84.8 s against 65.8 s (``report.json``).

.. list-table:: Slice runs inside signoff run, 27 C
   :header-rows: 1

   * - corner
     - DC points
     - analysis (s)
     - per point (ms)
     - coarse and fine only (s)
   * - tt
     - 446
     - 36.4
     - 81.7
     - 29.6
   * - ss
     - 425
     - 37.8
     - 89.0
     - 27.7
   * - ff
     - 486
     - 43.9
     - 90.4
     - 32.3
   * - sf
     - 445
     - 34.5
     - 77.4
     - 22.5
   * - fs
     - 457
     - 39.1
     - 85.5
     - 26.9

Seven such slices hold about 5,400 transistors, and a deck that holds all of
them at once grows faster than linearly in time and memory, so the calibrate
session of the converter must be planned slice by slice (finding S4 of the
design review).

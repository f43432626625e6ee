Slice of one output
===================

A slice holds the eight candidate threshold blocks of one converter output and
the 8:1 trim mux that selects one of them. Thimux writes the netlists of all
seven slices and of tflash3 from the bank (Trim bank reference), and the
Magic layout of the slice that the spec file names. This page describes the
SKY130 slice of output 4, the only one laid out so far (``tslice4``).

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
  ``trim(N-1)[2:0]`` (netlist only so far).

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

The netlists list the kit cells with their pins in the order of the kit's
SPICE view, and body pins (VPB, VNB) go to the rails. No subcircuit of the
project carries ``m=``. Repeated cells are repeated instances.

Composition choice
------------------

The candidates of every output come from ``thimux bank`` (Trim bank
reference). Those of output 4 are below, with their switching points on the
tt 27 C curves and the spread of that point from the measured per-gate
mismatch (``doc/reports/bank_sky130.txt``). Codes 3 and 4 are the ones that
the code search takes on the nominal curves, and the other six are the
cheapest compositions that keep the switching order.

.. list-table:: Candidates of output 4, SKY130, tt 27 C
   :header-rows: 1

   * - code
     - NAND4
     - NOR4
     - gates
     - switching point (mV)
     - sigma (mV)
   * - 0
     - 0
     - 1
     - 1
     - 655.59
     - 12.53
   * - 1
     - 1
     - 3
     - 4
     - 746.23
     - 6.33
   * - 2
     - 1
     - 2
     - 3
     - 762.80
     - 7.38
   * - 3
     - 2
     - 2
     - 4
     - 792.66
     - 6.62
   * - 4
     - 3
     - 2
     - 5
     - 810.56
     - 6.12
   * - 5
     - 2
     - 1
     - 3
     - 823.25
     - 8.12
   * - 6
     - 3
     - 1
     - 4
     - 840.85
     - 7.32
   * - 7
     - 1
     - 0
     - 1
     - 943.22
     - 7.30

``thimux compare`` sweeps one block with its output free and compares its
crossing of vdd/2 with the curves. The two agree within 0.5 uV at tt 27 C
(``tests/curves.test``), but this is no independent check of the method:
with the output free, the crossing is where the summed currents of the
block's gates are zero, which is the curve method itself by Kirchhoff's law.
The agreement shows only that the instance counts are right. The independent
checks are the threshold model against DC sweeps (Threshold model reference)
and the transitions of the extracted slice below.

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
``out7``, found no crossing of ``out`` for codes 1, 3, 4 and 6 and gave no
value either. Both copies ran on the slice of the earlier bank. The row
``slice_mux_err`` holds the largest error to 2 mV at every corner, so a
voided run or a code that selects another candidate (12 mV away or more on
this slice) fails sign-off. The other slice rows are stretch rows.

The figures below come from ``signoff run signoff/tflash_sky130.toml`` (its
``spec/values.csv``), at 27 C, and ``doc/reports/slice_sky130.txt`` sets
them beside the curves (``make slice-report``).

.. list-table:: Candidate transitions of tslice4 (mV)
   :header-rows: 1

   * - code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 659.77
     - 669.04
     - 642.66
     - 579.02
     - 743.03
   * - 1
     - 751.87
     - 748.09
     - 748.69
     - 670.93
     - 836.49
   * - 2
     - 768.51
     - 761.84
     - 769.31
     - 687.24
     - 853.84
   * - 3
     - 798.41
     - 786.26
     - 807.45
     - 716.37
     - 885.29
   * - 4
     - 816.29
     - 800.73
     - 830.83
     - 733.71
     - 904.25
   * - 5
     - 828.95
     - 810.94
     - 847.57
     - 745.96
     - 917.71
   * - 6
     - 846.49
     - 825.10
     - 870.92
     - 762.90
     - 936.43
   * - 7
     - 947.45
     - 910.22
     - 999.74
     - 860.21
     - 1043.93

Every transition lies above the block switching point of its composition on
the curves. The inverter output crosses vdd/2 where the block output reaches
the inverter's own switching point rather than vdd/2, and the block needs
that much more input to get there. The offset depends on the corner and is
smaller for the pure blocks, whose output moves faster with the input.

.. list-table:: Transition minus switching point on the curves, 27 C (mV)
   :header-rows: 1

   * - blocks
     - tt
     - ss
     - ff
     - sf
     - fs
   * - mixed (codes 1 to 6)
     - 5.64 to 5.75
     - 4.32 to 4.71
     - 6.39 to 6.80
     - 10.21 to 10.45
     - 0.83 to 0.85
   * - pure (codes 0 and 7)
     - 4.18 and 4.24
     - 4.01 and 2.84
     - 4.80 and 3.72
     - 7.70 and 7.65
     - 0.61 and 0.63

The pure blocks are the endpoints of the converter, so the difference of
up to 2.8 mV (sf) moves every ideal point by up to that much against the
mixed candidates. The bank builder works on the curves and does not see it,
and the calibration, which measures transitions, does. Measured against
each condition's own ideal point of output 4, the two candidates that the
code search takes (codes 3 and 4) lie at -0.02 and +0.35 LSB at tt 27 C,
+0.09 and +0.46 at sf and -0.15 and +0.23 at fs.

.. list-table:: Transitions of out through the trim mux (mV)
   :header-rows: 1

   * - code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 659.52
     - 668.79
     - 641.91
     - 578.27
     - 743.28
   * - 1
     - 751.62
     - 747.84
     - 747.94
     - 670.18
     - 836.74
   * - 2
     - 768.26
     - 761.59
     - 768.57
     - 686.49
     - 854.10
   * - 3
     - 798.16
     - 786.01
     - 806.70
     - 715.62
     - 885.54
   * - 4
     - 816.04
     - 800.48
     - 830.08
     - 732.96
     - 904.50
   * - 5
     - 828.70
     - 810.69
     - 846.82
     - 745.21
     - 917.96
   * - 6
     - 846.24
     - 824.85
     - 870.17
     - 762.15
     - 936.68
   * - 7
     - 947.20
     - 909.97
     - 998.99
     - 859.46
     - 1044.18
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

One slice run was timed outside sign-off, on the deck and extracted netlist
that ``signoff run signoff/tflash_sky130.toml`` wrote for the tt corner
(``build/signoff/tflash_sky130/spec/slice/tt``), with the start-up lines of
sign-off (its hsa compatibility mode) in a ``.spiceinit`` beside it, ngspice
45 on one core, and ``/usr/bin/time -v ngspice -b run.sp``.

.. list-table:: One extracted slice run at tt 27 C
   :header-rows: 1

   * - figure
     - value
   * - transistors
     - 280
   * - capacitors of the extraction
     - 671
   * - DC points (coarse, fine and eight sweeps of out)
     - 181 + 613 + 104
   * - analysis time
     - 18.2 s (20.3 ms a point)
   * - wall time, model set-up included
     - 19.1 s
   * - peak memory (maximum resident set)
     - 285 MB

The fine sweep covers the whole window of the slice, which now runs from
the pure NOR4 block to the pure NAND4 block, so it holds 613 points. Inside
``signoff run`` the bench reports 20.2 to 23.1 ms a point over the five
corners (``slice.point_ms``). The slice of the earlier bank (87 gates, 776
transistors) took 36.3 s for 342 points (106 ms a point) and 579 MB in the
same kind of run.

Seven slices of this bank hold about 2,050 transistors in blocks and muxes
(Trim bank reference). A deck that holds several slices at once grows faster
than linearly in time and memory, so the calibrate session of the converter
is planned slice by slice (finding S4 of the design review).

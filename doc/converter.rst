Converter
=========

tflash3 is the seven slices of the bank placed whole, with one vin net, the
trim lines at the left edge and supply buses at the top and bottom edges
(Slice of one output reference, sections Converter and Converter supply).
With the capacitance-only extraction of sign-off no DC current flows in vin,
and the slices share nothing else but the rails, so a slice alone gives the
DC behaviour of the converter as long as the rails hold. The benches on this
page measure what only the whole converter shows: its supply current at
mid-scale, the load that it presents to the input mux, and its 56 candidate
transitions and trimmed outputs against those of the slices alone. The
last section gives the run cost of the extracted converter and of its
slices.

All figures come from ``signoff/tflash_sky130.toml`` on the bank of
``doc/reports/bank_sky130.txt`` (218 gates), with the extracted netlists of
sign-off and sign-off's own ngspice init, except those of the Run budget
section, which were measured on the earlier bank of 196 gates.

Supply current
--------------

The ``idd`` bench (``thimux idd``) sets the input to the centre of code 4,
halfway between the transitions of outputs 4 and 5 with the codes that the
code search takes on the curves at that corner, and the trim inputs to those
codes. It runs an operating point of the extracted tflash3, checks that the
thermometer reads 1111000 there, and prints the current drawn from vdd as
``idd_mid_ua``.

The bench also prints a count of the same current from the curves
(``idd_count_ua``). The curves hold every cell's output at the inverter
threshold and record, besides its output current, the current that each cell
draws from vdd, which is the current of its pull-up network. The pull-down
current is the difference of the two. A block off its balance point pulls
its output towards one rail until the weaker of its two networks sets the
current, so the count takes for each of the 56 candidate blocks the smaller
of its summed pull-up and pull-down currents at the input voltage. Inverters
and muxes are left out.

.. list-table:: Supply current at mid-scale, 27 C, ``signoff run`` on 2026-12-25 (uA)
   :header-rows: 1

   * - corner
     - input (mV)
     - idd_mid
     - count
     - count / idd_mid
   * - tt
     - 828.70
     - 1617.9
     - 1294.8
     - 0.80
   * - ss
     - 811.20
     - 739.2
     - 604.2
     - 0.82
   * - ff
     - 849.11
     - 3371.8
     - 2690.9
     - 0.80
   * - sf
     - 741.79
     - 1511.6
     - 1216.6
     - 0.80
   * - fs
     - 917.50
     - 1818.9
     - 1456.3
     - 0.80

The count falls short by 18 to 20 % at every corner, because it takes the
weaker network with 0.9 V across it, where in the block that network has
nearly the whole supply across it. An operating point of one tied NAND4 and
one tied NOR4 at the centre of code 4 at tt 27 C
(``doc/reports/idd_networks.sp``) gives the NAND4 pull-up 22.2 uA with its
output held at 0.9 V and 34.5 uA with it at 0 V, and the NOR4 pull-down
51.4 uA at 0.9 V and 78.8 uA at 1.8 V. The block output stops short of the
rail, so the true current lies between the two, and the 20 % is of that
size. The bench fails when the count lies outside 0.5 to 2 times the
simulated current, so a count or a bench off by a factor of 2 stops
sign-off.

The specification names 3700 uA as a stretch figure for the current at
mid-scale. All five corners lie under it, ff highest at 3372 uA. The bank
of 196 gates drew 3873 uA there, over the figure, and most of the
difference is the outer banks, which now hold pure blocks in place of
mixed compositions (Trim bank reference, Choice of the candidates).

The supply straps of tflash3 were sized by hand for 4 mA (Slice of one
output reference, Converter supply), which covers the 3.37 mA of ff, so the
largest drop across them stays under 0.49 mV a net.

Input load
----------

The ``load`` bench (``thimux load``, run by ``make load`` outside CI) steps
the input of the extracted tflash3 over the span and a little beyond it, at
10 mV steps, at the centres of codes 0, 4 and 7 and at two points far from
every window. At each point it runs an AC analysis with a unit source on vin
and takes the capacitance from the imaginary part of the input current at
1 MHz and at 20 MHz. The trim inputs hold the codes of the centre of code 4.

The count adds to the wiring capacitance of vin in the extracted netlist the
input capacitance of every gate, taken from one tied NAND4 and one tied NOR4
with their output held at the rail where the gate's block sits at that
input: high below the block's transition on the curves and low above it. The
per-gate figures come from the same AC analysis on the kit cells at the same
input.

.. list-table:: Input load of the extracted tflash3, tt 27 C, ``make load`` on 2026-12-25 (pF)
   :header-rows: 1

   * - point
     - vin (mV)
     - C at 1 MHz
     - C at 20 MHz
     - count
   * - far below the span
     - 300.00
     - 2.195
     - 2.195
     - 2.180
   * - centre of code 0
     - 635.80
     - 4.246
     - 4.173
     - 2.301
   * - largest sample
     - 640.00
     - 4.456
     - 4.354
     - 2.302
   * - centre of code 4
     - 828.70
     - 3.110
     - 3.155
     - 2.224
   * - centre of code 7
     - 971.42
     - 3.068
     - 3.061
     - 2.189
   * - far above the span
     - 1500.00
     - 1.927
     - 1.927
     - 1.924

The wiring of vin in the extracted netlist is 589.6 fF in 852 coupling
capacitors. Far from every window the count agrees with the simulation to
0.7 % below the span and 0.2 % above it, and the bench fails when either
point lies more than 10 % from its count. Inside the span the load exceeds
the count by up to 2.15 pF, because the blocks whose transitions lie near
the input have their output at a point of high gain, and their
gate-to-output and wiring capacitance to the block output is multiplied by
that gain. The excess is largest just below the transition of output 1
(4.46 pF at 640 mV), where the eight pure NOR4 blocks of output 1 (32
gates) and the single NOR4 fillers of the inner outputs switch together,
and it stays near 4.4 pF through the middle of the span (4.36 pF at
790 mV), where the cheap mixed compositions (``tblk_a1b1``, ``tblk_a1b2``,
``tblk_a1b3``) that several slices repeat as rarely used candidates switch
together. Between samples the load changes quickly near a group of shared
transitions, and coupling from vin to a candidate output, which moves with
vin at a gain of thousands, lowers it at some samples (1.62 pF at 660 mV,
on the transition of output 1), so the table is a sampled curve and not a
bound. The full report is ``doc/reports/load_sky130.txt``. With single
gates in the outer banks the largest sample was 3.89 pF, at 790 mV, and
the load at the centre of code 0 2.58 pF (Trim bank reference, Choice of
the candidates).

A step from the centre of code 0 to the centre of code 7 moves 1.24 pC, an
average of 3.69 pF over the 335.6 mV of the step (trapezoids over the
samples at 1 MHz). With the largest sample, 4.46 pF, the settling budget of
R times C under 7.2 ns leaves 1.62 kOhm for the whole path to vin: the
50 Ohm source, the poly resistor and the switch of the input mux. The
extracted end candidates take 16.8 and 17.7 ns from an ideal step at
ss -40 C, so the budget of the plan, which left about 1 ns for the
converter's own path, does not hold, and the settle bench on the extracted
converter and mux, still pending, must set it anew (design review, T1, T7
and U1).

DC check of the whole converter
-------------------------------

The ``dccheck`` bench (``thimux dccheck``, run by ``make dccheck`` outside
CI) reads the 56 candidate transitions of the slice benches of the last
sign-off run at tt and sweeps vin of the whole extracted tflash3 at tt 27 C
in 0.25 mV steps over 1 mV either side of each, windows that overlap being
merged. It takes each candidate's crossing of vdd/2 at its inverter output
(``v(xdut.xsliceN_candK)``) and fails when one lies more than 0.5 mV from
the slice's own. It then sets the trim inputs to the codes that the trim
bench chose at tt 27 C in the same sign-off run and sweeps 1 mV either side
of each output's transition there in 0.1 mV steps, and fails when a
thermometer output crosses vdd/2 more than 0.5 mV from the trim bench's
figure. This is the second simulation of the trim bench's figures: a DC
sweep of the whole converter against a transient ramp of the slices cut
from it (Calibration reference). The report is
``doc/reports/dccheck_sky130.txt``.

The last ``make dccheck`` (2026-12-25, 218-gate bank) swept 15 windows, 150
DC points, and seven windows of 21 points about the trimmed outputs, in
5 min 6 s of one core, with up to two other jobs on the 8-core machine.
All 56 transitions of the whole converter lie within 0.001 mV of the slices'
own, and the seven trimmed outputs within 0.067 mV of the trim bench's,
against the limit of 0.5 mV in both. The second figure is of the size of
the two grids (0.1 mV here, 0.05 mV in the trim bench). The two
agree this closely because the extraction holds no resistance: the slices
meet only in vin and the rails, and neither carries a DC drop in the deck.
The drop on the real straps is the hand calculation of the Slice of one
output reference (Converter supply), 0.49 mV a net at 4 mA, which this check
cannot see.

Run budget
----------

All runs below are ``signoff sim signoff/tflash_sky130.toml BENCH --corner
tt`` on the extracted cells, one at a time on an otherwise idle machine of
8 cores, with sign-off's ngspice init (compatibility mode). Memory is the
largest resident set of the run (``/usr/bin/time``), and time a point is
ngspice's analysis time over the points swept. The same run repeated gave
times up to 30 % apart.

.. list-table:: Extracted slices alone, slice bench at tt 27 C
   :header-rows: 1

   * - slice
     - transistors
     - points
     - ms a point
     - ngspice run (s)
     - memory (MB)
   * - tslice1
     - 296
     - 222
     - 35.1
     - 8.90
     - 394
   * - tslice2
     - 352
     - 220
     - 48.4 to 61.6
     - 12.1 to 15.2
     - 474
   * - tslice3
     - 288
     - 216
     - 29.6
     - 7.67
     - 384
   * - tslice4
     - 264
     - 222
     - 24.3 to 36.6
     - 6.48 to 9.47
     - 347
   * - tslice5
     - 296
     - 220
     - 41.2
     - 10.47
     - 394
   * - tslice6
     - 344
     - 219
     - 39.1
     - 10.19
     - 463
   * - tslice7
     - 288
     - 222
     - 35.3
     - 9.12
     - 384

.. list-table:: Extracted tflash3 alone, ``idd`` bench at tt 27 C, three runs
   :header-rows: 1

   * - figure
     - value
   * - transistors
     - 2,128
   * - operating point
     - 8.6 to 12.1 s
   * - a DC point about mid-scale
     - 2.9 to 3.7 s
   * - ngspice program size
     - 1,466 MB
   * - memory of the run
     - 1.50 GB
   * - whole run
     - 42 s

A DC point of the whole converter costs about 80 times one of a slice, for 7
times the transistors, so the whole converter is swept only in the DC check.

Cost of CI
~~~~~~~~~~

A whole ``.ci/run`` on a clean clone took 25 min 42 s on 8 cores and
74 core-minutes (72.0 min user, 2.2 min system, 2026-12-25), with a second
job of up to two cores sharing the machine. Each stage was then run again
on its own with ``/usr/bin/time`` on the same clone, at six ngspice runs at
once, and sign-off of SKY130 once more at eight on an idle machine.

.. list-table:: Core time of each CI stage, 2026-12-25 (core-minutes, user and system)
   :header-rows: 1

   * - stage
     - core-minutes
     - wall (s)
   * - ``make test``
     - 3.7
     - 203
   * - SKY130 ``make predict-short``
     - 14.8
     - 166
   * - SKY130 curves
     - 3.3
     - 38
   * - SKY130 mismatch decks
     - 17.6
     - 231
   * - SKY130 bank search (Tcl, one core)
     - 2.7
     - 159
   * - SKY130 netlists, layout and cell list
     - 0.5
     - 33
   * - SKY130 ``signoff run``, idle machine
     - 30.1
     - 612
   * - SG13G2 ``make predict-short``
     - 2.1
     - 26
   * - SG13G2 ``signoff run``
     - 1.3
     - 75

The stages add up to 76 core-minutes. Of the SKY130 sign-off, the spec
check took 166 s of wall time and the faults 444 s, nearly all of it in
``make predict-check``, which runs its eight decks one at a time, once clean
and once with ``pmos_sign_flip`` planted (217 s each). A CI machine of
2 cores has 120 core-minutes in its 60 minutes, so the calibrate sessions
of both kits have about 44 core-minutes left, not the 45 a kit that the
plan allows. Stages that run on one core (the bank search, the tests and
``make predict-check``) leave the second core idle, so the wall time on
2 cores is longer than half the core time.

Calibrate session
~~~~~~~~~~~~~~~~~

The session was first planned in the shape of the slice bench, with DC
sweeps, at an estimated 42 s, or 19 to 28 s after cutting the points a slice.
A DC point under sign-off's ngspice init is a full operating point, so the
trim bench ramps the input in a transient instead, at about a fifth of the
Newton iterations a point, and resolves every candidate in every session.
Its measured cost, 13 to 18 s a session and 1.68 GB for the seven live
slices, is in the Calibration reference, Run budget, which replaces the
estimates that stood here.

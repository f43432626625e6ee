Converter
=========

tflash3 is the seven slices of the bank placed whole, with one vin net, the
trim lines at the left edge and supply buses at the top and bottom edges
(Slice of one output reference, sections Converter and Converter supply).
Sign-off extracts it with wire resistance, and the slice benches and the
trim bench cut their slices from that extraction with their wiring. No DC
current flows in vin, and the slices share nothing else but the rails, so a
slice alone gives the DC behaviour of the converter as long as the
converter's straps hold. The benches on this page measure what only the whole
converter shows: its supply current and the drop of its rails at
mid-scale, the load that it presents to the input mux, and its 56 candidate
transitions and trimmed outputs against those of the slices alone. The
last section gives the run cost of the extracted converter and of its
slices.

All figures come from ``signoff/tflash_sky130.toml`` on the bank of
``doc/reports/bank_sky130.txt`` (218 gates), with the extracted netlists of
sign-off and sign-off's own ngspice init. The sign-off run named below is
that of 2026-12-25 22:09 (``make signoff``, SIGNOFF OPEN) on the earlier
layout of the converter's supply, except where the run of 2026-12-26 04:38
on the present layout is named. The two differ by under 0.1 % in supply
current.

Supply current
--------------

The ``idd`` bench (``thimux idd``) sets the input to the centre of code 4,
halfway between the transitions of outputs 4 and 5 with the codes that the
code search takes on the curves at that condition, and the trim inputs to
those codes. It runs an operating point of the extracted tflash3, checks
that the thermometer reads 1111000 there, and prints the current drawn from
vdd as ``idd_mid_ua``. In sign-off it runs at the five corners at 27 C and
125 C. The specification's row ``idd_mid`` reads the runs at 27 C, and the
project's stretch row ``idd_mid_hot`` those at 125 C. The sign-off run of
22:09 also ran it at -40 C. Those five runs were then left out of sign-off
to keep it within its core time (Run budget), because -40 C draws the least
current and drops the least (0.30 mV at most, at ff), so the -40 C figures
below come from that run alone.

The bench also prints a count of the same current from the curves
(``idd_count_ua``). The curves hold every cell's output at the inverter
threshold and record, besides its output current, the current that each cell
draws from vdd, which is the current of its pull-up network. The pull-down
current is the difference of the two. A block off its balance point pulls
its output towards one rail until the weaker of its two networks sets the
current, so the count takes for each of the 56 candidate blocks the smaller
of its summed pull-up and pull-down currents at the input voltage. Inverters
and muxes are left out.

.. list-table:: Supply current at mid-scale, sign-off run of 2026-12-25 22:09 (uA)
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 125 C
     - count / idd_mid
   * - tt
     - 532.3
     - 1551.2
     - 3394.5
     - 0.78 to 0.88
   * - ss
     - 173.0
     - 724.8
     - 2029.6
     - 0.80 to 0.88
   * - ff
     - 1579.5
     - 3190.3
     - 5266.0
     - 0.79 to 0.89
   * - sf
     - 462.9
     - 1451.9
     - 3341.1
     - 0.78 to 0.88
   * - fs
     - 671.2
     - 1743.4
     - 3444.9
     - 0.79 to 0.88

The count falls short by 11 to 22 %, because it takes the weaker network
with 0.9 V across it, where in the block that network has nearly the whole
supply across it. An operating point of one tied NAND4 and one tied NOR4 at
the centre of code 4 at tt 27 C (``doc/reports/idd_networks.sp``) gives the
NAND4 pull-up 22.2 uA with its output held at 0.9 V and 34.5 uA with it at
0 V, and the NOR4 pull-down 51.4 uA at 0.9 V and 78.8 uA at 1.8 V. The block
output stops short of the rail, so the true current lies between the two.
On the capacitance-only extraction the count read 0.80 of the simulation at
every corner at 27 C. The resistance of the sources and the straps lowers
the simulated current by 2 to 5 % at 27 C, so the count now reads 0.83 to
0.84 there, and the ratio grows with temperature. The bench fails when the
count lies outside 0.80 / 1.6 to 0.80 x 1.6 (0.50 to 1.28) of the simulated
current. Twice or half the true ratio lies outside that band at every
condition, so a count or a bench off by a factor of 2 stops sign-off.

The specification names 3700 uA as a stretch figure for the current at
mid-scale at 27 C. All five corners lie under it, ff highest at 3190 uA. At
125 C the converter draws up to 5266 uA (ff), which sets the straps' drop
below.

Supply drop
-----------

The idd bench also reads the drop of each rail inside the converter at the
same operating point. Every candidate whose block output lies within 0.3 V
of one rail has its inverter's other device off, so the inverter's output
sits at the inverter's own rail and probes it. The bench fails when such an
output lies more than 50 mV from its rail, or when no inverter sits at one
of the rails. It prints the largest drop of vdd (``vdd_drop_mv``) and rise of
vss (``vss_drop_mv``) over those inverters, which slice and candidate they
fall on, and their sum (``supply_drop_mv``). The figure covers the whole
path from the ports to the inverters, the converter's straps and the
slice's own supply network. The inverters sit at the vss end of their block
rows, so the vss figure misses the drop along a row. On the
capacitance-only extraction the same probes read 0.025 mV on vdd and
0.014 mV on vss at ff 125 C, which is the floor of the method.

.. list-table:: Drop from the ports to the candidate inverters, sign-off run of 2026-12-26 04:38 (mV)
   :header-rows: 1

   * - condition
     - idd_mid (uA)
     - vdd_drop
     - vss_drop
     - supply_drop
   * - tt 27 C
     - 1551.9
     - 0.180
     - 0.135
     - 0.314
   * - ff 27 C
     - 3193.1
     - 0.217
     - 0.276
     - 0.493
   * - tt 125 C
     - 3396.9
     - 0.398
     - 0.296
     - 0.694
   * - sf 125 C
     - 3343.3
     - 0.408
     - 0.291
     - 0.700
   * - ff 125 C
     - 5270.3
     - 0.468
     - 0.341
     - 0.810

The project's rows ``supply_drop`` (27 C) and ``supply_drop_hot`` (125 C)
hold the sum to 1 mV, the figure that finding R8 (design review) gives the
converter's straps, taken over the whole path from the ports to the
inverters. Every condition meets it. On the earlier layout, with one via3
array over the length of each supply column and the slices' via stacks
every 0.69 um, the sum was 1.110 mV at ff 125 C. The layouts that were tried
are listed in the Slice of one output reference (Converter supply), and the
straps' own share, found by simulating each slice alone, is 0.289 mV on vdd
and 0.167 mV on vss at ff 125 C (``make straps``).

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

The figures below were taken on the capacitance-only extraction, before
tflash3 was extracted with wire resistance, and ``make load`` has not been
run on the resistance extraction.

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
CI) runs the whole extracted tflash3, with its wire resistance, against the
slices alone. At the corners, where the slice benches run (27 C), it reads
the 56 candidate transitions of the slice benches of the last sign-off run
and ramps vin over 1 mV either side of each, windows that overlap being
merged, in steps of 0.25 mV. It takes each candidate's crossing of vdd/2 at
its inverter output (``v(xdut.xsliceN_candK)``). At every condition it then
sets the trim inputs to the codes that the trim bench chose there in the
same sign-off run and ramps 1 mV either side of each output's transition in
0.1 mV steps, taking the crossing of each thermometer output. It fails when
a crossing lies more than 0.5 mV from the slice's or the trim bench's
figure, and reports a net that does not cross inside its window as outside
it, which fails too. ``make dccheck`` runs it at tt 27 C and at ff 125 C,
the largest current, at once, and writes ``doc/reports/dccheck_sky130.txt``
whether or not the check passes.

The input rises at 0.1 mV a microsecond in a transient, as in the trim
bench (Calibration reference), and not in a DC sweep. On the resistance
extraction a DC point under sign-off's ngspice init is a full operating
point of 34 Newton iterations, against 4 or 5 iterations for a step of the
ramp. The deck solves the whole extraction with KLU, which cut the
operating point of the idd bench from 57 s to 1.3 s with every probe the
same to 1e-11 V.

Both sides run on the same wiring: the slice benches and the trim bench cut
their slices from the resistance extraction of tflash3 with their
resistors (Calibration reference, Slices from the extracted converter), and
the check runs the whole extraction. What is left between them is the drop
of the converter's straps, which every slice shares and which the slices
fold into their ports, and the sharing out of the rail mesh. The last
``make dccheck`` (on the sign-off run of 2026-12-26 04:38, 168 s of wall time and 4.5 core-minutes for both conditions)
passes at both conditions.

.. list-table:: Largest difference of the whole extracted tflash3 from the slices, ``make dccheck`` (mV, limit 0.5)
   :header-rows: 1

   * - condition
     - 56 candidates against the slice benches
     - 7 trimmed outputs against the trim bench
   * - tt 27 C
     - 0.067
     - 0.077
   * - ff 125 C
     - not run (the slice benches run at 27 C)
     - 0.275

At ff 125 C, the largest current, the straps' share moves the trimmed
outputs by -0.210 to +0.275 mV, against the 1 mV that the plan expected of straps
sized to 1 mV there (design review, R21). The supply drop at mid-scale is
0.81 mV there from the ports to the inverters, of which the straps carry
part (Slice of one output reference, Converter supply). Before the slices
were cut with their wiring the same check moved the mixed compositions by
up to 1 mV at tt 27 C and the trimmed outputs 4 to 6 by 4 to 5 mV at
ff 125 C (design review, W7 and X1).

Run budget
----------

The runs below were timed with ``/usr/bin/time`` on the 8-core machine on
2026-12-26, with sign-off's model header, netlist and ngspice init
(compatibility mode), each on one core while other single-core jobs ran
beside it (their number given). The same run repeated gives times up to
30 % apart, and a loaded machine up to twice the time.

.. list-table:: One run of each kind
   :header-rows: 1

   * - run
     - ngspice
     - whole run (s)
     - jobs beside it
   * - idd operating point of the resistance extraction at ff 125 C, KLU
     - 1.26 s analysis, 1.6 GB
     - 7.3
     - about seven
   * - the same with the default solver
     - 56.8 s analysis, 1.6 GB
     - 63.9
     - about seven
   * - DC sweep of slice 5 with its wiring (2,918 resistors, earlier supply layout), 251 points, ff 125 C
     - 12.2 s, 7,389 iterations
     - 13.1
     - three to five
   * - the same with KLU
     - 36.3 s, 45,132 iterations
     - 37.2
     - three to five
   * - the same slice with each net joined
     - 4.1 s, 7,170 iterations
     - 5.0
     - three to five
   * - trim session at tt 27 C, slices with their wiring, KLU
     - 13.0 to 13.5 s stage 1
     - 18.1 to 19.6
     - none or one

KLU solves the whole resistance extraction 45 times faster with the same
figures, so the idd bench and the DC check use it. A DC sweep of a slice
under the compatibility mode solves a full operating point at every point,
and there KLU needs six times the Newton iterations, so the slice benches
keep the default solver. The trim bench's ramps take the same time with
either solver, within 7 % (Calibration reference, Run budget).

Cost of CI
~~~~~~~~~~

A whole ``.ci/run`` on a clean clone at fb25045 (2026-12-26 04:51, empty
HOME), both kits, the 915 tests and every build from source included, took
14 min 04 s of wall time and 61.9 core-minutes (3509 s user, 207 s system)
on the 8 cores, with nothing else of the project's running. The reference
run of the same CI, at 97921e2 on an idle machine, took 12 min 33 s and
54.3 core-minutes, so this run is 1.12 times it in wall time and 1.14 times
in core time. The run at 016317a (05:11, the same figures, 916 tests) took
17 min 03 s and 76.1 core-minutes, 1.36 and 1.40 times the reference, with
no other job of the project on the machine. Its trim sessions took 22.5 to
33.6 s each and its slice benches 818 s together, 1.47 and 1.29 times those
of the run at 04:51, while the ngspice time of the prediction sweep before
sign-off was the same in both, so the machine, not the runs, was slower
during its sign-off.

In the SKY130 sign-off of the run at 04:51 the 55 trim sessions took 1026 s together (14.9 to
22.0 s each) and the 35 slice benches 634 s (11.0 to 25.6 s each), where
the slices with each net joined had taken 224 s. The ten idd operating
points took 7.8 to 9.4 s each with KLU, against 48 to 58 s before.

.. list-table:: Stages of the SKY130 sign-off that changed, CI run of 2026-12-26 04:51
   :header-rows: 1

   * - stage
     - core-minutes
     - slice benches of the same run
     - plan's line
   * - 55 trim sessions and the bit-swap fault's 15
     - about 22
     - 2.1
     - 30 (calibrate)
   * - 35 slice benches
     - 10.6
     - 1.0
     - part of 15 (sign-off apart from calibrate)
   * - 10 idd operating points
     - 1.4
     - 0.13
     - part of 15

The calibrate line holds with 8 core-minutes to spare. The slice benches
grew by 7 core-minutes and the idd bench shrank by about 7, so the rest of
the SKY130 sign-off keeps near its line, and nothing else had to give. On a
machine of 2 cores the whole CI needs at least 31 minutes at the core time
of the run at 04:51 and 38 minutes at that of 05:11, within the 60 of CI.
The whole CI is 5.9 times the slice benches' total in the first run and 5.6
times in the second, which is the ratio to carry to another machine.

Calibrate session
~~~~~~~~~~~~~~~~~

The session was first planned in the shape of the slice bench, with DC
sweeps, at an estimated 42 s, or 19 to 28 s after cutting the points a slice.
A DC point under sign-off's ngspice init is a full operating point, so the
trim bench ramps the input in a transient instead, at about a fifth of the
Newton iterations a point, and resolves every candidate in every session.
On the slices with their wiring its measured cost, 18.1 to 19.6 s a
session on one idle core and 14.9 to 22.0 s in the CI run of 2026-12-26
04:51, with about 1.8 GB for the seven live slices, is in the Calibration
reference, Run budget.

Trim bank
=========

Every output of tflash3 has a bank of eight candidate threshold blocks,
ordered by switching point, and a 3-bit trim code that selects one of them
(code 0 is the lowest). ``thimux bank`` chooses the compositions of all
seven banks from the current-balance curves at the fifteen corner and
temperature conditions and from the per-gate mismatch measured at tt 27 C.
The netlist writer and the layout build exactly this bank (``tslice1`` to
``tslice7`` and ``tflash3``).

Inputs
------

``thimux curves`` sweeps one tied NAND4 and one tied NOR4 at every condition
(tt, ss, ff, sf and fs at -40, 27 and 125 C, and ss -40 C and ff 125 C at
1.62 V), one ngspice run a condition, each in its own folder and spread over
the cores. Each run first sweeps an inv_1 inverter to find the input at
which its output sits at vdd/2 (its threshold), and then holds both gate
outputs at that voltage while vin is swept. A block of a NAND4 and b NOR4
cells whose summed current a Inand + b Inor is zero there has its inverter
output at vdd/2, so these curves give every composition's transition, the
figure that the calibration measures, before mismatch and wiring. Curves
held at vdd/2 instead would miss the inverter's offset, which is 0.8 to
10.5 mV at 27 C and differs between pure and mixed blocks by up to 2.8 mV
(Slice of one output reference).

``thimux mismatch`` draws the same two gates with the kit's mismatch models,
the ``tt_mm`` section of the SKY130 model library (``MC_MM_SWITCH`` set),
which is the section that sign-off loads for its sampled runs. The decks run
without sign-off's hsa compatibility mode, which changes which devices a
seed draws. Whether it also changes the spread was not checked. It runs 40
decks with seeds 1 to 40, each holding six NAND4 and six NOR4 cells, and the
kit draws every instance on its own, so each gate kind gets 240 draws. The
spread of the switching point of any composition then follows from the
spread of the summed currents over the slope of their sum:

    sigma(Vsw) = sqrt(a sNAND^2 + b sNOR^2) / |a dInand/dv + b dInor/dv|

This figure is checked on every run against DC sweeps of sampled blocks
(40 instances of the same composition, transitions at the inverter output,
decks of at most 96 gates, seeds from 41 on). The run fails when the two
differ by more than a factor of 1.4, which passes the 11 % standard error of
a 40-sample spread and catches a factor of 2.

.. list-table:: Transition sigma at tt 27 C (``make bank``, 2026-12-25)
   :header-rows: 1

   * - block
     - from the gate spread (mV)
     - over 40 sampled blocks (mV)
     - ratio
   * - tblk_a1b1
     - 9.93
     - 10.06
     - 0.99
   * - tblk_a6b6
     - 4.05
     - 3.91
     - 1.04

Code search
-----------

The code search (``thimux::codes::search``) is the one that the calibration
uses on measured transitions. Linearity is an endpoint fit over the chosen
transitions T1 to T7:

    LSB = (T7 - T1) / 6,  DNL_k = (T(k+1) - T(k)) / LSB - 1,  INL_k = (T(k) - T1) / LSB - (k - 1)

Every pair of codes of outputs 1 and 7 is tried, and a pair whose LSB is
below 21 mV (``lsb_floor_mv``) is dropped, so the straighter middle of the
curve cannot shrink the span below the specification's 20 mV. For each
remaining pair every inner output takes the candidate nearest its ideal
point on that LSB, ties going to the lower code. The pairs whose largest
|DNL| and largest |INL| are both within the specification's limits of
0.5 LSB (``dnl_limit_lsb``, ``inl_limit_lsb``) rank first, and of those the
widest LSB is taken. Pairs of equal LSB (within 1 nV) are ranked by the
smaller largest |DNL|, then the smaller largest |INL|, then the lower codes
of outputs 1 and 7. Only where no pair is within both limits does the
search take the smallest largest |DNL|, then |INL|, whatever the width.
When no pair is left at all the search fails and gives the widest LSB that
it found.

Ranked by DNL alone, the search preferred a straighter narrow code to a
full span that also met the limits. Mismatch seed 30 of the 196-gate bank
at tt 27 C took codes 0 1 1 2 3 3 5 with an LSB of 32.23 mV, although the
pair with the pure blocks at both ends passed with 48.44 mV, so about
100 mV of the input went unconverted and the converter's full scale
depended on the sample. With the widest pair first the span of a sample
only moves with the mismatch of its end candidates (Check under mismatch).

Choice of the candidates
------------------------

The builder minimises the total gate count of the seven banks subject to
three conditions:

- after the code search on the nominal curves, the largest |DNL| and the
  largest |INL| of the codes that it takes are at most 0.15 LSB at each of
  the fifteen conditions (``bank_dnl_lsb``, ``bank_inl_lsb``);
- in at least 0.975 of the mismatch draws at tt 27 C, at the low end of the
  95 % interval, some pair of codes gives a largest |DNL| of at most
  0.35 LSB, each candidate moved by its own sigma (``bank_yield``,
  ``bank_yield_dnl_lsb``, 2000 draws of seed 1, ``bank_draws`` and
  ``draw_seed``);
- no block holds more gates than the output's gate limit (``block_gates``,
  16 on every output).

The mismatch target is tighter than the specification's 0.5 LSB on
purpose. A sample meets the specification's Monte Carlo row exactly when
some pair of codes gives a largest |DNL| of at most 0.5 LSB, because the
search then takes a pair within the limits or, failing that, the pair of
smallest |DNL|. A draw in which some pair meets 0.35 LSB on the model
therefore keeps such a pair while the measured transitions stray from the
model by less than about 0.06 LSB each (a DNL step moves with two
transitions and with the LSB), some 3 mV at tt 27 C (finding U3 of the
design review). The specification's 0.5 LSB still judges the Monte Carlo
runs. The pair that the search takes is the widest within 0.5 LSB, so its
own |DNL| often lies above 0.35 LSB.

Outputs 1 and 7 hold eight equal pure blocks each, of ``outer_gates`` NOR4
or NAND4 cells (the spec key). Under an endpoint fit any other candidate of
an outer output can only narrow the span. Nominally the eight are equal and
the search takes code 0. Under mismatch each is a draw of its own, the
search takes the lowest of output 1 and the highest of output 7 that keep a
pair within the limits, and every one of the eight serves in about one draw
in eight. The outer banks stay fixed while the builder works.

A pure block draws little current at mid-scale, where its weaker network is
the stack of four devices at about half the supply, so the outer banks'
share of the current depends little on their size: on the curves at the
centre of code 4 each pure gate counts 1.2 uA at tt and 2.4 uA at ff (27 C).
The outer banks of the 196-gate bank counted 378 uA at tt and 772 uA at ff,
nearly all of it in their 42 gates of mixed compositions. Their size sets
the speed of the end transitions instead. A small block alone charges its
inverter and the strap of its padded row, and at the end of a step to the
centre of code 0 or code 7 the input overdrives it by only half an LSB. The
table gives the extracted slices of outputs 1 and 7 at ss -40 C for banks
that differ only in ``outer_gates``: the time from the start of a step
between the centres of codes 0 and 7 to the slice output crossing vdd/2,
with the trim code at 0, and the count of the outer banks' current at ff 27
C from the curves. The decks (sign-off's ss model header at -40 C, plain
ngspice init, the netlists of ``signoff extract``, the step 1 ns into each
run) were run once on 2026-12-25 and are not in the repository.

.. list-table:: Outer candidates against outer_gates, extracted, ss -40 C
   :header-rows: 1

   * - outer_gates
     - ideal step, up (output 7) / down (output 1) (ns)
     - step of 5.4 ns time constant, up / down (ns)
     - gates of the outer banks
     - count at ff 27 C (uA)
   * - 1
     - 24.4 / 26.6
     - 38.2 / 39.7
     - 16
     - 38
   * - 2
     - 20.8 / 22.3
     - 34.8 / 35.7
     - 32
     - 76
   * - 4
     - 16.8 / 17.7
     - 31.0 / 31.5
     - 64
     - 152
   * - 8
     - 14.2 / 14.7
     - 28.6 / 28.7
     - 128
     - 304
   * - 12
     - 13.2 / 13.6
     - 27.6 / 27.7
     - 192
     - 456

The SKY130 spec sets ``outer_gates`` to 4 (``tblk_a0b4`` and ``tblk_a4b0``),
the size of the end candidates of the 196-gate bank (``tblk_a0b5`` and
``tblk_a4b0``), from which the settling budget of the plan was drawn. It
takes most of the gain in speed over a single gate for 152 uA of count and
no area, because every block already takes the 14 slots of the largest inner
block. It costs input load near the transition of output 1, where its 32
NOR4 gates switch together: 4.25 pF at the centre of code 0 against 2.58 pF
with single gates (``make load``, tt 27 C). No size meets the
specification's 20 ns of settling at ss -40 C with the 5.4 ns that the plan
gives the input path, so the settling budget itself needs rework with the
settle bench, which then sets ``outer_gates`` (finding U1 of the design
review).

The transition depends only on the NAND4 share a / (a + b), so the first
phase works on compositions in lowest terms. It starts from eight
compositions spread over the range of each inner output's ideal ratio and
exchanges one candidate of an inner output at a time for another
composition, keeping the switching order. While a condition misses the
bounds, an exchange is taken when it lowers the summed shortfall. Once every
condition meets them, an exchange is taken when it saves gates and every
condition still meets them. The phase ends when no single exchange does
either, so its result is a local minimum of the gate count, not a proven
global one.

The second phase adds gates for the mismatch yield where the first leaves
it short. Each step takes, of two kinds of move, the one that gains most
yield for each gate it adds: a candidate of an inner output that the code
search takes in the first 200 draws goes to its next multiple (which
switches at the same point and averages its mismatch over more cells), or
the unused candidate of most gates of an inner output gives way to one of
the three compositions nearest that output's ideal point at tt 27 C, which
gives the trim a second choice there. A move must keep the nominal bounds
at every condition.

The yield is decided on 2000 draws and on the low end of the interval,
because a figure met on one seed of 200 draws is a chance result (finding
B1 of the design review), and the report gives the same bank on 20,000
draws of seed 2 beside it, against the target and against the
specification's limit. For every candidate the report gives the share of
the 2000 draws in which the search takes it.

Bank on SKY130
--------------

The full report, with every candidate, its sigma, the share of draws that
take it and the conditions whose code search takes it, is
``doc/reports/bank_sky130.txt``, written by ``make bank-report KIT=sky130``
on 2026-12-25. With a gate limit of 16 on every output and pure blocks of
four gates at the outer outputs the bank holds 218 gates and 2304
transistors in blocks and muxes. The nominal bounds bind: the first phase
ends at 218 gates with a largest nominal |DNL| of
0.128 LSB (ff 27 C), and the mismatch yield does not bind, at 1.0000 of
2000 draws (0.9981 to 1.0000 at 95 %) against 0.35 LSB, 0.9997 of 20,000
draws of seed 2, and 1.0000 of them against 0.5 LSB.

.. list-table:: Code search on the nominal transition curves (``doc/reports/bank_sky130.txt``)
   :header-rows: 1

   * - condition
     - LSB (mV)
     - largest abs(DNL) (LSB)
     - largest abs(INL) (LSB)
   * - tt -40 C
     - 33.73
     - 0.085
     - 0.085
   * - tt 27 C
     - 47.95
     - 0.104
     - 0.075
   * - tt 125 C
     - 71.24
     - 0.128
     - 0.084
   * - ss -40 C
     - 28.56
     - 0.127
     - 0.071
   * - ss 27 C
     - 40.24
     - 0.112
     - 0.079
   * - ss 125 C
     - 61.46
     - 0.092
     - 0.092
   * - ff -40 C
     - 43.53
     - 0.062
     - 0.059
   * - ff 27 C
     - 60.02
     - 0.128
     - 0.069
   * - ff 125 C
     - 85.00
     - 0.094
     - 0.094
   * - sf -40 C
     - 32.97
     - 0.123
     - 0.123
   * - sf 27 C
     - 46.87
     - 0.085
     - 0.069
   * - sf 125 C
     - 70.06
     - 0.119
     - 0.079
   * - fs -40 C
     - 35.35
     - 0.064
     - 0.068
   * - fs 27 C
     - 50.15
     - 0.087
     - 0.070
   * - fs 125 C
     - 73.68
     - 0.051
     - 0.105
   * - ss -40 C, 1.62 V
     - 24.50
     - 0.163
     - 0.163
   * - ff 125 C, 1.62 V
     - 69.62
     - 0.188
     - 0.103

The two low-supply rows gate nothing. Both lie over the bank's 0.15 LSB
(0.163 and 0.188 LSB on the curves) and well inside the specification's
0.5 LSB, and the LSB of 24.50 mV at ss -40 C and 1.62 V stays above the
21 mV floor.

The nominal search takes code 0 of both outer outputs everywhere. Over the
conditions output 2 uses two of its candidates, outputs 3, 4 and 5 three,
and output 6 one. The other candidates of the inner outputs are the cheapest
compositions that keep the switching order, and a few of them serve in
about 1 % of the mismatch draws (code 6 of output 4 and code 4 of output
5). The
ideal NAND4:NOR4 ratios of the inner outputs over the fifteen conditions
are 0.075 to 0.146 (output 2), 0.299 to 0.541 (output 3), 0.988 to 1.492
(output 4), 3.261 to 3.868 (output 5) and 11.53 to 14.54 (output 6), on
the transition curves. The largest block is ``tblk_a13b1`` (14 gates) of
output 6, so no block reaches the gate limit of 16.

These figures come from the curves, so they leave out the trim mux and the
wiring. The extracted slices are measured by the sign-off benches, and the
trim rows of the specification by the trim bench on the extracted converter
(Calibration reference).

Bank limits
~~~~~~~~~~~

The gate limit of 12 of the first SKY130 bank left the builder short of
bounds tighter than 0.35 LSB. The table gives ``thimux bank`` on the
curves and mismatch spread of a clean build at 78feda9 (the 196-gate bank,
with its outer banks and its search), with the spec keys changed by hand.
These runs were made outside the project and were not repeated here.

.. list-table:: Gate limit against nominal bounds, builder at 78feda9
   :header-rows: 1

   * - block_gates
     - bounds (LSB)
     - yield target (LSB)
     - gates
     - largest nominal abs(DNL) (LSB)
     - predicted yield
   * - 12
     - 0.35
     - 0.5
     - 196
     - 0.321 (ss -40 C)
     - 0.9875
   * - 12
     - 0.15
     - 0.5
     - no bank (short by 0.069 LSB)
     -
     -
   * - 16
     - 0.15
     - 0.5
     - 201
     - 0.128 (ff 27 C)
     - 0.9870
   * - 16
     - 0.15
     - 0.35
     - 209
     - 0.128 (ff 27 C)
     - 0.9825
   * - 16
     - 0.10
     - 0.5
     - 224
     - 0.098 (fs 125 C)
     - 0.9905

The bank of this page takes 16 gates and 0.15 LSB with the target of
0.35 LSB. With pure blocks of four gates at the outer outputs it ends at
218 gates, 9 more than the same limits with the old outer banks, and
with single gates it ended at 170.

Change from the 196-gate bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first SKY130 bank (gate limit 12, bounds of 0.35 LSB, the DNL-first
search and mixed compositions in the outer banks) was laid out and signed
off at 78feda9. The table sets its figures, from the references of that
commit, beside those of this bank, from ``make bank``, ``signoff run``,
``make load`` and ``make bank-mc`` on 2026-12-25.

.. list-table:: The 196-gate bank against this one, SKY130
   :header-rows: 1

   * - figure
     - 196-gate bank
     - this bank
     - change
   * - gates
     - 196
     - 218
     - +11 %
   * - transistors in blocks and muxes
     - 2,128
     - 2,304
     - +8 %
   * - tflash3 outline (um)
     - 67.76 by 99.16
     - 76.96 by 99.16
     - 
   * - tflash3 area (um2)
     - 6,719.1
     - 7,631.4
     - +14 %
   * - largest nominal abs(DNL) on the curves (LSB)
     - 0.321 (ss -40 C)
     - 0.128 (ff 27 C)
     - 
   * - predicted yield at tt 27 C
     - 0.9875 within 0.5 LSB
     - 1.0000 within 0.35 LSB
     - 
   * - idd_mid at tt, ss, ff, sf, fs, 27 C (uA)
     - 1875.9, 859.1, 3872.9, 1757.1, 2108.7
     - 1617.9, 739.2, 3371.8, 1511.6, 1818.9
     - -13 to -14 %
   * - largest sample of the input load, tt 27 C (pF)
     - 4.451 at 730 mV
     - 4.456 at 640 mV
     - +0.1 %
   * - Monte Carlo at tt 27 C, samples within 0.5 LSB
     - 40 of 40
     - 40 of 40
     - 
   * - Monte Carlo at tt -40 C, samples within 0.5 LSB
     - 37 of 40
     - 40 of 40
     - 

Gates and transistors grow by less than 15 %, and the supply current falls.
The largest sample of the input load stays where it was, but moves from the
middle of the span to the transition of output 1, and the charge of a step
from the centre of code 0 to the centre of code 7 grows from 1.13 to 1.24 pC
(+10 %, Converter reference, Input load). The area grows by 14 %, because
every block of the bank takes the 14 slots of its largest block
(``tblk_a13b1`` of output 6) where the 196-gate bank took 12. The same 40
seeds of the 196-gate bank with the search of this page pass 40 of 40 at 27
C and 37 of 40 at -40 C, as before, because a sample passes exactly when
some pair meets 0.5 LSB, and seed 30 keeps the full span (48.44 mV at 27 C
and 35.01 mV at -40 C where it took 32.23 and 24.26 mV). Those runs
(``thimux montecarlo`` on the bank built at 78feda9, 2026-12-25) are not
committed as reports.

Check under mismatch
--------------------

``thimux montecarlo`` puts every candidate of the bank into one deck a seed
with the kit's mismatch models (``tt_mm``, plain ngspice init, no trim mux),
sweeps vin over the bank's range in 0.5 mV steps, reads each transition at
the inverter output and runs the code search, which is the specification's
Monte Carlo row before layout. It is the second simulation for the predicted
yield and runs outside CI (``make bank-mc``). The report,
``doc/reports/bank_mc_sky130.txt``, gives the span T7 - T1 of the codes that
each sample takes, and counts both the samples within the specification's
0.5 LSB and those in which some pair of codes meets the 0.35 LSB that the
predicted yield counts.

.. list-table:: Whole bank under mismatch, seeds 1 to 40, ``thimux montecarlo`` on 2026-12-25
   :header-rows: 1

   * - bank and search
     - condition
     - samples within 0.5 LSB
     - samples with some pair within 0.35 LSB
     - largest abs(DNL) taken (LSB)
     - span of the codes taken (mV)
   * - this bank (``make bank-mc``)
     - tt 27 C
     - 40 of 40
     - 40 of 40
     - 0.433
     - 300.4 to 325.6
   * - this bank (``make bank-mc``)
     - tt -40 C
     - 40 of 40
     - 38 of 40
     - 0.498
     - 214.3 to 242.3
   * - 196-gate bank, this search
     - tt 27 C
     - 40 of 40
     -
     - 0.453
     - 280.4 to 316.4
   * - 196-gate bank, this search
     - tt -40 C
     - 37 of 40
     - 20 of 40
     - 0.662
     - 198.9 to 231.7
   * - 196-gate bank, DNL-first search (report at 78feda9)
     - tt 27 C
     - 40 of 40
     -
     - 0.416
     - 193.4 to 316.4
   * - 196-gate bank, DNL-first search (report at 78feda9)
     - tt -40 C
     - 37 of 40
     -
     - 0.662
     - 145.6 to 231.7

The nominal span is 287.7 mV at tt 27 C and 202.4 mV at tt -40 C. Taking
the extreme end candidate that keeps the pair within the limits widens it
by 4 to 13 % at 27 C and by 6 to 20 % at -40 C, and no sample of this bank
falls below the nominal span. The DNL-first search narrowed seed 30 to
193.4 mV at 27 C and 145.6 mV at -40 C. The pair taken often lies near the
0.5 LSB limit (0.498 LSB for seed 31 at -40 C), because the widest pair
within the limits ranks first, so what margin a sample holds shows in the
count of samples with some pair within 0.35 LSB, which is what the
predicted yield counts: 40 of 40 at 27 C against a predicted 1.0000, and
38 of 40 at -40 C, where the per-gate spread of the builder was not
measured. The -40 C run passes every sample, where the 196-gate bank
passed 37. The runs took 3414 and 2944 s of ngspice on four cores at a
time, with other runs sharing the machine.

Run cost
--------

``make bank`` runs on every CI build. On a clean clone on 2026-12-25 (8
cores, six runs at once) the curves took 3.3 core-minutes over 17
conditions and the mismatch decks and the 40 sampled blocks 17.6
core-minutes (Converter reference, Cost of CI). The search of this bank
takes about 4 s in Tcl on one core, because the nominal design already
meets the yield and the second phase makes no move.

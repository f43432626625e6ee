Calibration
===========

The trim bench (``thimux calibrate``) trims the extracted tflash3 at one
condition or one mismatch sample and measures it through its own muxes. It
is the command of the sign-off bench ``trim`` (cell ``tflash3``), which
sign-off runs at the five corners at -40, 27 and 125 C and on 40 mismatch
samples at tt 27 C. The specification's rows dnl_trim, inl_trim, lsb and
predict read it at the fifteen conditions, and mc_trim_yield over the
samples.

Method
------

Slices from the extracted converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sign-off hands the bench the flat extracted netlist of tflash3, which it
extracts with wire resistance. No DC current flows in vin, and the slices
share nothing else but the rails, so the bench cuts the netlist into its
seven slices and simulates each alone, with its wiring. Devices that share a
net other than vin, vdd and vss belong to one slice, and each group is named
by the thermometer output in it. A group without its three trim inputs, or
one that holds two thermometer outputs, stops the bench, as does any element
other than a device, capacitor or resistor, any resistor between two nets
and any resistor value that is no resistance. Inside a slice the nets keep
their extracted names less the instance prefix, so the inverter output of
candidate k is ``cand<k>`` and its block output ``blk<k>``, and the pieces of
a net (``NET__piece``) keep theirs.

The resistance inside a slice moves its transitions. Source resistance
through contacts, local interconnect and diffusion at the trip-point current
is about three quarters of it, and the crowbar current of the joined block
outputs through their wiring the rest (design review, R17). The slice
benches and both stages of the trim bench therefore run on the slices cut
with their resistors, in a reduced view that keeps the DC solution:

* capacitors are dropped, since the ramps and sweeps are DC-like;
* a net that meets no drain, source or bulk (vin, the trim inputs) carries
  no DC current, and its pieces are joined;
* rail resistors under 2 Ohm, the metal of the converter's straps and of
  the slices' columns, are merged into the ports;
* the rail wiring left after the merge still joins the slices through the
  extraction's mesh of the whole rail, so each node of it goes to the slice
  whose devices lie nearest through the wiring, and also to every slice for
  which it lies on a device's shortest path to the port, so that no device
  is cut off from its rail; a resistor between two slices' parts is left
  out of both (292 in the extracted converter of the bank in main, one of
  329 Ohm and the rest of 4.1 kOhm and more);
* branches that end in a node with nothing else on it are pruned, and
  parallel resistors combined.

Only the merge and the shared-out mesh change the solution. The full view
keeps every element, the whole wiring of vin and the rails in every slice
that it reaches and a coupling capacitor between two slices in each with its
far end on vss. ``make reduction`` runs the slice bench of slice 5 at
ff 125 C, the largest current, on both views (Wiring, below). The drop of the
converter's straps, which every slice shares, is left out with the merge,
and ``make dccheck`` measures it on the whole converter (Converter
reference).

A quasi-static ramp in place of a DC sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sign-off's ngspice init sets the HSPICE compatibility mode, in which a DC
sweep solves a full operating point at every point: 25 to 34 Newton
iterations a point on an extracted slice, against 4 or 5 without the mode.
A transient of the same slice with the input rising slowly takes 4 to 5
iterations a time point in that mode, so the bench ramps vin in a transient
instead. The input rises at 0.1 mV a microsecond. The block output lags the
input by the ramp rate times its time constant. At 1 mV a microsecond that put the
transitions of the extracted slices 0.010 to 0.047 mV above a DC sweep at
ss -40 C, the slowest condition, so the rate was cut by ten. At 0.1 mV a
microsecond the 24 candidates of slices 1, 4 and 6 at ss -40 C lie within
0.012 mV of the slice benches' DC sweeps of the same extracted slices
(``thimux transitions`` with a 12 mV margin at -40 C, run once here). The
transitions are read where the net crosses vdd/2, between the samples either
side of it. Every net must cross once and in its own sense (the inverter
outputs and out rising, the block outputs falling), so an inverted output
stops the bench instead of reading as a transition.

One transient serves several ranges of vin. The source is a piecewise-linear
one whose corners the bench rewrites for each ramp: two steps of lead-in on
the slope of each range, then a move to the next range in the time of two
steps. The simulator shortens its step after every corner, so the start of
a range is no corner, and only samples from the last lead-in step to the end
of each range count.

Stage 1
~~~~~~~

Stage 1 finds, on every slice, the transition of each candidate (its
inverter output at vdd/2 as vin rises) and its switching point (the block
output at vdd/2, which the predict row compares with the model).

1. A coarse ramp in 3 mV steps through windows of 6 mV either side of the
   transitions that the curves predict at the run's condition, windows
   closer than three steps joined.
2. For each candidate the coarse samples bracket both crossings. Where a
   crossing falls outside every window, or in a gap between two, the bench
   adds coarse ramps of eight steps on the side where it must lie, at most
   twelve times a net, and fails if the net crosses nowhere within that
   reach or before a rail. Mismatch samples need no wider windows than
   nominal runs for this reason.
3. The block output has the gain of the block alone, so its crossing is
   read between the coarse samples. The inverter outputs are ramped again
   in 1 mV steps over their coarse brackets, candidates whose brackets lie
   within 2 mV of each other sharing one range. A net whose two samples
   about vdd/2 lie in the outer tenths of the swing on opposite sides is
   ramped once more over that step in 0.05 mV steps, since a straight line
   between two such samples could put the crossing anywhere between them.

Code search and stage 2
~~~~~~~~~~~~~~~~~~~~~~~

The code search of the bank (Trim bank reference) takes the 56 transitions,
the specification's floor of 21 mV on the LSB and its DNL and INL limits,
and returns seven codes. A run with no pair above the floor fails.

Stage 2 writes each chosen code on its slice's trim inputs and ramps vin in
1 mV steps over 3 mV either side of the chosen candidate's transition, and
the slice output ``out`` (through the mux) is resolved to 0.05 mV as above.
A code that reaches another candidate moves out elsewhere, so where out does
not cross within that span the bench ramps coarse over every candidate's
span, brackets out and resolves it there. DNL, INL and LSB come from the
seven transitions of out alone, so a fault between the code writer and the
muxes shows in them.

The stage 2 ramps also record the eight candidates of the slice. Out
follows a candidate when no sample shows the candidate at one rail (under a
tenth of vdd or over nine tenths) while out lies at the other, and the bench
counts the outputs whose chosen candidate out does not follow
(``mux_wrong``). A wrong code whose candidate lies farther than about the
width of the two swings from the chosen one is caught this way, and one
farther than 2 mV also by ``mux_err``. Nearer candidates cannot be told
apart: in mismatch sample 1 at tt 27 C, out of output 7 follows codes 0 and
2, whose transitions lie 0.5 mV apart. Such a mix-up moves the output's
transition by less than that, which DNL, measured on out, already holds.

Each slice keeps its live ngspice session from stage 1 to stage 2, so both
stages see one mismatch draw. A mismatch sample of seed s gives slice N the
seed 100 s + N, so no two slices of a sample and no two samples draw alike.

Figures
~~~~~~~

.. list-table:: Figures of the trim bench
   :header-rows: 1

   * - figure
     - meaning
   * - dnl_max_lsb, inl_max_lsb
     - largest |DNL| and |INL| of the seven transitions of out, endpoint fit
   * - lsb_mv
     - (T7 - T1) / 6 over the transitions of out
   * - dnl_pass
     - 1 when every |DNL| is at most the specification's 0.5 LSB, else 0
   * - predict_err_mv
     - largest |model - switching point| over the 56 candidates, the stack
       form of the threshold model fitted at the run's condition
   * - mux_err_mv
     - largest |out - chosen candidate's transition| over the seven outputs
   * - mux_wrong
     - outputs whose out does not follow the chosen candidate
   * - out<N>_code, out<N>_mv
     - chosen code and transition of out of output N
   * - points, stage1_s, search_s, stage2_s, session_s
     - samples of every ramp, and the wall time of each stage and of the
       whole session

The bench also writes ``calibrate.txt`` in its run folder, with every
candidate's transition, switching point, model point and error, the chosen
codes, the candidates that each out follows, and the DNL and INL of each
step.

It fails, with no figures, when a net crosses nowhere within reach of its
window (twelve extensions of 24 mV), crosses more than once or against its
sense, when no code pair is left, when a data file lacks a column or ends
short, when ngspice prints an error or exits with one, or when sign-off's
environment or its ngspice init is missing.

Results
-------

The figures below come from ``signoff run signoff/tflash_sky130.toml`` of
2026-12-26 04:38 on the 218-gate bank (Trim bank reference), with tflash3
extracted with wire resistance and its slices cut with their wiring. The
whole table, with every mismatch sample, is ``doc/reports/trim_sky130.txt``
(``make trim-report``). Every row is met at every condition.

.. list-table:: Smallest margin of each row over the fifteen conditions
   :header-rows: 1

   * - row
     - limit
     - worst
     - at
     - margin
   * - dnl_trim
     - 0.5 LSB
     - 0.193 LSB
     - ff 125 C
     - 0.307 LSB
   * - inl_trim
     - 0.5 LSB
     - 0.115 LSB
     - sf 125 C
     - 0.385 LSB
   * - lsb
     - at least 20 mV
     - 28.55 mV
     - ss -40 C
     - 8.55 mV
   * - predict
     - 20 mV
     - 16.45 mV
     - ss 125 C
     - 3.55 mV
   * - trim_mux_err
     - 2 mV
     - 0.98 mV
     - ff 125 C
     - 1.02 mV
   * - trim_mux_wrong
     - 0
     - 0
     - every condition
     -

The largest |DNL| lies between 0.052 and 0.193 LSB over the fifteen
conditions, the LSB between 28.55 mV (ss -40 C) and 84.26 mV (ff 125 C).
At every condition the largest miss of the predict row is on a pure block,
as the Threshold model reference leads one to expect of the stack form at
the ends of the span.

The 40 mismatch samples at tt 27 C all trim to 0.5 LSB or less, so
mc_trim_yield is 1.0 against its 0.9. The largest |DNL| is 0.346 LSB
(sample 19), and the out of every sample follows its chosen candidate,
within 0.38 to 0.63 mV.

The bit-swap fault (``tests/faults/trim_bit_swap.patch``, which reverses
the bit order of every trim word in the code writer) fails dnl_trim at all
fifteen conditions, with 2.02 to 3.13 LSB, so no condition passes by chance.

Wiring
~~~~~~

Against the same bench on slices with each net joined (the sign-off run of
2026-12-26 03:37 at 97921e2, on the earlier layout of the converter's
supply), the trimmed outputs whose code did not change moved by -1.5 to
+4.4 mV, most at 125 C and on the mixed blocks of outputs 4 to 6, and the
largest |DNL| rose from 0.129 to 0.193 LSB. Nineteen codes of outputs 1 and
7, whose candidates are equal, and four codes of the inner outputs changed
(output 5 at ff 125 C and at fs 125 C, output 4 at fs 125 C, output 2 at
ss 125 C). At ss -40 C the outputs moved by 0.31 mV at most.

``make reduction`` (``doc/reports/reduction_sky130.txt``) runs the slice
bench of slice 5 at ff 125 C, where the current and so the wiring's effect
are largest, on the reduced and on the full view of the slice cut from the
extraction of the run above. The full view holds 17,057 resistors and the
reduced one 2,301, and every candidate and out at every code lie within
0.136 mV of each other (limit 0.2 mV, which the reduction must hold). On
the earlier layout, where the via3 array of each supply column fed it at a
single node, the same check read 0.278 mV with the rail resistors merged
under 2 Ohm and 0.189 mV with them merged under 0.2 Ohm, and sharing out the
rail mesh among the slices moved no figure by more than 0.007 mV.

Second simulations
~~~~~~~~~~~~~~~~~~

Stage 1 of the trim bench at the five corners at 27 C lies within
0.0073 mV of the slice benches, which sweep the same slices in DC
(``doc/reports/trim_sky130.txt``), so the ramp moves no transition.
``make dccheck`` ramps the whole resistance extraction of tflash3 with the
codes that the trim bench chose, and its seven outputs lie within 0.077 mV
of the bench's at tt 27 C and 0.275 mV at ff 125 C (limit 0.5 mV;
Converter reference, DC check of the whole converter). The figures of the
bench are those of its stage 2, and that check is their second simulation.
``make reduction`` holds the reduced view of the slices to the full one
(Wiring, above).

The DNL and INL arithmetic is checked by hand in ``tests/calibrate.test``
(calibrate-figures-hand, and steps just past and just inside 0.5 LSB), and
the predict figure against the model's switching point worked by hand
(calibrate-predict-hand).

Run budget
----------

One session at tt 27 C was timed on one core (``taskset``, sign-off's
header, netlist and ngspice init) of the 8-core machine, idle but for the
runs named, with KLU and with the default solver. Both give the same codes
and transitions (out4 at 806.4882 mV, DNL 0.1129 LSB). A session keeps the
seven slice decks open from stage 1 to stage 2, each ngspice at 0.26 GB at
most, so about 1.8 GB in all.

.. list-table:: One trim session at tt 27 C on one core, 2026-12-26
   :header-rows: 1

   * - slices
     - solver
     - beside it
     - points
     - stage 1 (s)
     - session (s)
   * - with their wiring
     - KLU
     - none, or one other session
     - 765
     - 13.04 to 13.49
     - 18.07 to 19.56
   * - with their wiring
     - default
     - none, or one other session
     - 765
     - 13.66 to 13.81
     - 19.25 to 20.04
   * - with their wiring
     - KLU
     - four or five single-core jobs
     - 765
     - 10.89
     - 16.28
   * - with their wiring
     - default
     - four or five single-core jobs
     - 765
     - 27.68
     - 36.03
   * - nets joined (2026-12-25)
     - default
     - idle
     - 763
     - 11.90
     - 14.79

The first two rows are three sessions of each kind, one alone and two
side by side with one of the other kind. The two solvers lie within 7 % of
each other there, KLU the faster in two of the three pairs. The
two loaded rows ran one after the other while other jobs came and went,
and their factor of 2.2 is the load's, not the solver's. The trim bench
ramps with KLU, and one session on its wiring costs about 1.3 times one on
joined slices and stays within the 30 s and 2.5 GB that it may take. The
slice benches sweep in DC, where KLU took 45,132 Newton iterations for the
251 points of one sweep of slice 5 against 7,389 with the default solver,
so they keep the default.

In the CI run of 2026-12-26 04:51 on a clean clone (Converter reference,
Cost of CI), with eight jobs at once, the fifteen sessions of the
conditions took 14.9 to 21.1 s each and the 40 of the mismatch samples
15.9 to 22.0 s, 18.7 s on the mean against 18.1 s for a slice bench of the
same run. In the sign-off run of 04:38 a session took 0.59 to 0.74 times
the slice bench of output 4 at the same corner
(``doc/reports/trim_sky130.txt``), which is the ratio to carry to a slower
machine.

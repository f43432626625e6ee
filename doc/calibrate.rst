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
seven slices and simulates each alone. Every piece of a net of the
resistance extraction (``NET__piece``) is first joined to its net and the
resistors within a net dropped, so the slices are cut with each net whole
and ideal rails, as from a capacitance-only extraction. Devices that share a
net other than vin, vdd and vss belong to one slice, and each group is named
by the thermometer output in it. A group without its three trim inputs, or
one that holds two thermometer outputs, stops the bench, as does any element
other than a device, capacitor or resistor and any resistor between two
nets. A coupling capacitor between two slices is kept in both with its far
end on vss, which changes no DC point. Inside a slice the nets keep their
extracted names less the instance prefix, so the inverter output of
candidate k is ``cand<k>`` and its block output ``blk<k>``.

The cut leaves out the drop of the supply straps and the wire and diffusion
resistance inside the slices. The DC check of the whole converter
(Converter reference) runs the resistance extraction whole and shows what
that costs: at tt 27 C and ff 125 C it moves transitions by more than the
0.5 mV of the check, so the trim bench's figures stand for the slices with
ideal wiring and the difference is an open item, written with the row
``tflash_sky130:spec:supply_drop_hot`` of ``signoff/pending``, which waits
on the same resistance inside the slices.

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
environment or its ngspice init is missing. The cut into slices follows
the capacitance-only extraction of sign-off. An RC extraction names the
pieces of vin and the rails apart (``vdd__1``), and a piece shared by two
slices stops the bench with "outputs share nets" (a case written in
``tests/calibrate.test``). No RC netlist of tflash3 was run.

Results
-------

The figures below come from ``signoff run signoff/tflash_sky130.toml`` on
2026-12-25 on the 218-gate bank (Trim bank reference), with the
capacitance-only extraction of tflash3. The whole table, with every
mismatch sample, is ``doc/reports/trim_sky130.txt`` (``make trim-report``),
written again from the sign-off run of 22:09, in which tflash3 was
extracted with wire resistance and the converter's straps had been widened.
Between the two runs no DNL or INL moved by more than 0.0005 LSB, and the
codes of outputs 1 and 7, whose eight candidates are equal, changed at
three conditions. Every row is met at every condition.

.. list-table:: Smallest margin of each row over the fifteen conditions
   :header-rows: 1

   * - row
     - limit
     - worst
     - at
     - margin
   * - dnl_trim
     - 0.5 LSB
     - 0.129 LSB
     - ff 27 C
     - 0.371 LSB
   * - inl_trim
     - 0.5 LSB
     - 0.119 LSB
     - sf -40 C
     - 0.381 LSB
   * - lsb
     - at least 20 mV
     - 28.53 mV
     - ss -40 C
     - 8.53 mV
   * - predict
     - 20 mV
     - 16.27 mV
     - ss 125 C
     - 3.73 mV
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

The largest |DNL| lies between 0.051 and 0.129 LSB over the fifteen
conditions, the LSB between 28.53 mV (ss -40 C) and 84.29 mV (ff 125 C).
At every condition the largest miss of the predict row is on a pure block
(``tblk_a0b4``, ``tblk_a0b1`` or ``tblk_a1b0``), as the Threshold model
reference leads one to expect of the stack form at the ends of the span.

The 40 mismatch samples at tt 27 C all trim to 0.5 LSB or less, so
mc_trim_yield is 1.0 against its 0.9. The largest |DNL| is 0.436 LSB
(sample 5), the median 0.18 LSB, and the out of every sample follows its
chosen candidate, within 0.36 to 0.68 mV.

The bit-swap fault (``tests/faults/trim_bit_swap.patch``, which reverses
the bit order of every trim word in the code writer) fails dnl_trim at all
fifteen conditions, with 2.01 to 2.40 LSB, so no condition passes by chance.

Second simulations
~~~~~~~~~~~~~~~~~~

Stage 1 of the trim bench at the five corners at 27 C lies within
0.0072 mV of the slice benches, which sweep the extracted slices alone in DC
(``doc/reports/trim_sky130.txt``), so neither the ramp nor the cut moves a
transition. ``make dccheck`` sweeps the whole extracted tflash3 in DC at
tt 27 C with the codes that the trim bench chose there, and its seven
outputs lie within 0.067 mV of the bench's (limit 0.5 mV; Converter
reference, DC check of the whole converter). The figures of the bench are
those of its stage 2, and that DC sweep is their second simulation.

The DNL and INL arithmetic is checked by hand in ``tests/calibrate.test``
(calibrate-figures-hand, and steps just past and just inside 0.5 LSB), and
the predict figure against the model's switching point worked by hand
(calibrate-predict-hand).

Run budget
----------

One session was timed alone on one core of an otherwise idle 8-core machine
(``taskset``, sign-off's header, netlist and ngspice init), and its memory
taken as the resident size of every ngspice of the session, sampled every
0.2 s, with that of tclsh beside it.

.. list-table:: One trim session on one core, 2026-12-25
   :header-rows: 1

   * - run
     - points
     - stage 1 (s)
     - search (s)
     - stage 2 (s)
     - session (s)
     - ngspice (GB)
     - tclsh (GB)
   * - tt 27 C
     - 763
     - 11.90
     - 0.000
     - 2.72
     - 14.79
     - 1.68
     - 0.26
   * - tt 27 C, mismatch sample 5
     - 949
     - 13.72
     - 0.001
     - 2.67
     - 16.57
     - 1.68
     - 0.26

Those two sessions ran on the capacitance-only extraction. On the
resistance extraction the session first joins the pieces of each net of a
netlist six times as large, and the tt 27 C session took 15.2 s (16.3 s in a
first run, 11.9 s of stage 1 and 2.7 s of stage 2) with two other
single-core jobs on the machine.

Stage 1 includes loading the seven slice decks, about 0.8 s each. Both
sessions keep within the 30 s and 2.5 GB that one session may take. In the
sign-off run below, with eight sessions at once, the fifteen sessions of the
conditions took 13.4 to 17.0 s each and the 40 of the mismatch samples
15.0 to 18.4 s, the first 1.8 to 2.4 times the slice bench of
output 4 at the same corner in the same run (``doc/reports/trim_sky130.txt``),
which is the ratio to carry to a slower machine.

The whole ``signoff run signoff/tflash_sky130.toml`` that made the figures
above (2026-12-25, capacitance-only extraction of tflash3) took 327.7 s of
wall time and 28.4 core-minutes (1562 s user, 142 s system) on the 8 cores,
with nothing else running: the spec check 164 s of wall time (the 55 trim
sessions, 35 slice benches and 5 idd runs) and the faults 163 s, the
bit-swap fault's fifteen sessions among them.

With tflash3 extracted with wire resistance, the SKY130 sign-off at 14bffe4
took 7 min 40 s and 40.3 core-minutes with one single-core job beside it,
the idd bench's ten operating points of the resistance extraction being the
growth, and the whole ``.ci/run`` on a clean clone 13 min 49 s and
58.9 core-minutes (Converter reference, Cost of CI). Both stay within the
45 core-minutes of the SKY130 sign-off and the 60 minutes of CI on 2 cores.

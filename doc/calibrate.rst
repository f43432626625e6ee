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

Sign-off hands the bench the flat extracted netlist of tflash3. With the
capacitance-only extraction no DC current flows in vin, and the slices share
nothing else but the rails, so the bench cuts the netlist into its seven
slices and simulates each alone. Devices that share a net other than vin,
vdd and vss belong to one slice, and each group is named by the thermometer
output in it. A group without its three trim inputs, or one that holds two
thermometer outputs, stops the bench, as does any element other than a
device, capacitor or resistor. A coupling capacitor between two slices is
kept in both with its far end on vss, which changes no DC point. Inside a
slice the nets keep their extracted names less the instance prefix, so the
inverter output of candidate k is ``cand<k>`` and its block output
``blk<k>``. The DC check of the whole converter (Converter reference) is
the comparison that shows the cut loses nothing.

A quasi-static ramp in place of a DC sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sign-off's ngspice init sets the HSPICE compatibility mode, in which a DC
sweep solves a full operating point at every point: 25 Newton iterations a
point on an extracted slice, against 4 or 5 without the mode. A transient
of the same slice with the input rising slowly takes 4 iterations a time
point in that mode, so the bench ramps vin in a transient instead. The input
rises at 0.1 mV a microsecond. The block output lags the input by the ramp
rate times its time constant, which at 1 mV a microsecond put the
transitions of the extracted slices 0.010 to 0.047 mV above a DC sweep at
ss -40 C (the slowest condition), and the rate was then cut by ten. The
transitions are read where the net crosses vdd/2, between the samples either
side of it.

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
   twelve times a net, and fails if the net crosses nowhere between the
   rails. Mismatch samples need no wider windows than nominal runs for this
   reason.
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
   * - out<N>_code, out<N>_mv
     - chosen code and transition of out of output N
   * - points, stage1_s, search_s, stage2_s, session_s
     - samples of every ramp, and the wall time of each stage and of the
       whole session

The bench also writes ``calibrate.txt`` in its run folder, with every
candidate's transition, switching point, model point and error, the chosen
codes, the candidate nearest each out, and the DNL and INL of each step.

It fails, with no figures, when a net crosses nowhere, when no code pair is
left, when a data file lacks a column or ends short, when ngspice prints an
error or exits with one, or when sign-off's environment or its ngspice init
is missing.

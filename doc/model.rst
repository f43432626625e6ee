Threshold model
===============

Thimux predicts where a threshold block switches from square-law fits of the
kit's devices. A block of a NAND4 and b NOR4 cells with tied inputs and
joined outputs switches where its pull-down current equals its pull-up
current with the output at vdd/2. The NAND4 pulls down through a stack of
four n-channel devices and up through four parallel p-channel devices. The
NOR4 pulls down through four parallel n-channel devices and up through a
stack of four p-channel devices.

The model follows Novel Threshold-Based Standard-Cell Flash ADC (section 2,
equation (4), and section 3 for mixed blocks). It is checked against DC
sweeps of every block of up to 12 gates on both kits, and the paper's
heuristic is run with it.

Device fits
-----------

``thimux fit`` writes one ngspice deck per condition. Each deck holds four
networks copied from the kit's cell netlists, with the devices, sizes and
body connections that the cells use, and a tied NAND4 and NOR4 for the
current-balance curves. Every output is held at vdd/2 by a voltage source
and vin is swept from 0 V to vdd in ``sweep_mv`` steps.

.. list-table:: Fitted terms
   :header-rows: 1

   * - term
     - network
     - SKY130
     - SG13G2
   * - n
     - one parallel n-channel device of the NOR4
     - nfet_01v8 0.65/0.15 um
     - sg13_lv_nmos 0.74/0.13 um
   * - p
     - one parallel p-channel device of the NAND4
     - pfet_01v8_hvt 1.0/0.15 um
     - sg13_lv_pmos 1.12/0.13 um
   * - n4
     - the n-channel stack of the NAND4
     - four nfet_01v8 in series
     - four sg13_lv_nmos in series
   * - p4
     - the p-channel stack of the NOR4
     - four pfet_01v8_hvt in series
     - four sg13_lv_pmos in series

Each term is fitted as I = k (x - vt)^2 by least squares on sqrt(I), with
x = vin for n-channel and x = vdd - vin for p-channel terms, and vt held as a
magnitude. The fit takes only the points where blocks switch at that
condition, from the pure NOR4 block's point to the pure NAND4 block's point,
because a fit near the origin of the curve misses badly. The stack terms
carry the body effect of their upper devices. Each fit reports its residual,
the rms error of sqrt(I) in percent of its mean over the window. Over the 17
conditions the residuals are 0.3 to 11.8% on SKY130 and 0.9 to 7.1% on
SG13G2. The largest belong to the n-channel stack at -40 C, where it is
barely on over much of the window.

The same deck gives the current-balance point of every composition, which
``thimux predict`` uses to centre its sweeps.

Conditions are the five corners at -40, 27 and 125 C at nominal supply, and
slow cold and fast hot at the kit's low supply (1.62 V on SKY130, 1.08 V on
SG13G2), which are reported and gate nothing. ``-conditions short`` takes
tt 27 C, ss -40 C and ff 125 C, and ``-conditions typical`` tt 27 C alone.

Switching point
---------------

With all devices in saturation, a block of a NAND4 and b NOR4 cells
balances where

    a kN4 (v - VTN4)^2 + 4 b kN (v - VTN)^2 = 4 a kP (vdd - v - VTP)^2 + b kP4 (vdd - v - VTP4)^2

Thimux solves this by bisection between the rails, which gives one root
because the left side rises and the right side falls with v. When each
network has one threshold, the root is equation (4) of the paper,

    Vsw = (vdd - VTP + r VTN) / (1 + r),   r = sqrt(betaN / betaP)

with betaN = a kN4 + 4 b kN and betaP = 4 a kP + b kP4. Two forms are
computed:

stack form
  Each stack has its own fitted k and threshold. This is the form that is
  judged.

paper form
  A stack of four counts as one device of four times the length, so
  kN4 = kN / 4 and kP4 = kP / 4 with the single device's threshold. It is
  printed beside the stack form.

A block whose balance lies outside the rails has no switching point in the
model, and the prediction check counts it as a miss of any size.

Heuristic
---------

``thimux heuristic`` runs the paper's heuristic (section 3.1) at tt 27 C
with Q = ``gates_max`` = 12. Output i of the seven gets a block of Q gates.
The ideal thresholds lie evenly between the pure NOR4 block (output 1) and
the pure NAND4 block (output 7). Before, the NAND counts are evenly spaced
(0, 2, 4 up to 12). After, each output takes the NAND count in 0 to 12 whose
predicted threshold has the least squared error against its ideal one, and
equal errors go to the lower count. The sum of squared errors is printed
before and after, and their ratio beside the paper's 9.1%. The ratio is for
comparison only.

The same picks are also scored on the simulated current-balance points of
those blocks, against ideal points from the simulated pure blocks, so that
the ratio that the model promises can be set against the one that the
circuit gives.

.. list-table:: Heuristic at tt 27 C (make predict-report, 2026-12-25)
   :header-rows: 1

   * - kit and form
     - ratio on the model
     - ratio on the simulated points
   * - SKY130, stack form
     - 8.0%
     - 33.2%
   * - SKY130, paper form
     - 5.4%
     - 33.2%
   * - SG13G2, stack form
     - 23.7%
     - 3.9%
   * - SG13G2, paper form
     - 28.8%
     - 22.9%

On SKY130 the model's error at the pure NOR4 end (about +15 mV) moves every
ideal point, so picks that look close on the model land up to 23 mV from the
simulated ideal line. The trim bank does not depend on these picks, because
it is built from the current-balance curves.

Prediction against DC sweeps
----------------------------

``thimux predict`` sweeps every composition of up to ``gates_max`` gates at
every condition of the fit file. Each block is the schematic netlist of its
``tblk`` (gates and inverter). Blocks share decks of at most 96 gates, and
each block has its own input, its current-balance point plus a common sweep
of -10 to +10 mV in ``sweep_mv`` steps. The switching point is the input at
which the block output crosses vdd/2. A crossing outside the window, a
missing column and any ngspice error fail the run.

The error of a block is model minus sweep. The report lists the largest
error at each condition for both forms, every composition that exceeds the
20 mV of the specification's predict row, and the whole table of errors by
composition and condition. It also prints the largest difference between
the current-balance point and the sweep, which checks the curve method that
the bank builder uses at every condition.

The full reports are ``doc/reports/predict_sky130.txt`` and
``doc/reports/predict_sg13g2.txt``, written by ``make predict-report``
(every condition, outside CI) on 2026-12-25. The figures below are taken
from them.

.. list-table:: Largest |model - sweep| over the 15 conditions at nominal supply
   :header-rows: 1

   * - kit
     - stack form
     - paper form
     - compositions over 20 mV (paper form)
     - curve against sweep
   * - SKY130
     - 16.0 mV (a0b1, ss 125 C)
     - 27.6 mV (a0b1, ff -40 C)
     - 24, the pure NOR4 blocks (up to +27.6 mV) and the pure NAND4 blocks
       (up to -21.6 mV)
     - 1.6 uV or less
   * - SG13G2
     - 11.3 mV (a0b12, fs 125 C)
     - 15.9 mV (a0b12, fs 125 C)
     - none
     - 1.4 uV or less

In the stack form every composition stays within 20 mV at every condition
on both kits, the low-supply conditions included (SKY130 18.1 mV at ff
125 C 1.62 V, SG13G2 10.4 mV at ff 125 C 1.08 V). The largest errors are at
the pure NOR4 block, whose point lies at the low end of the fit window, where
the n-channel device has the least overdrive and the square law is furthest
from the device. On SKY130 that leaves 4 mV of margin to the predict row,
against 8.7 mV on SG13G2. Mixed blocks stay within 5.1 mV on SKY130 and
3.1 mV on SG13G2.

Multiples of one ratio (a1b1, a2b2 up to a6b6) give the same point to within
0.1 uV in the sweeps, as they must with identical gates in parallel.

Run time
--------

.. list-table:: Prediction sweep (make predict-report, 2026-12-25, 8-core machine)
   :header-rows: 1

   * - kit
     - decks
     - ngspice time, summed
     - wall time
   * - SKY130, 17 conditions
     - 136
     - 1716 s
     - 431 s on 4 jobs
   * - SG13G2, 17 conditions
     - 136
     - 420 s
     - 141 s on 3 jobs

The two kits ran at the same time for part of this, so the times include
some sharing of the machine. On SKY130 the cost is in setting up the kit's
models: about 4.3 s of library load per deck and an instance expansion that
grows faster than the deck. At tt 27 C all 90 compositions took 117 s in
decks of at most 48 gates, 96 s at 96 gates and 130 s at 144 gates, and one
deck of all 6,000 transistors spent 704 s in expansion and 5.4 GB. The
largest deck of the sweep (94 gates) ran alone in 12.9 s and 0.74 GB.

CI runs the short set (``make predict-short``: three conditions) with
``-max_mv 20``, and fails when any block at those conditions misses the
predict row. On a clean clone on 2026-12-25 it took 14.8 core-minutes on
SKY130 and 2.1 on SG13G2, and all of CI 76 core-minutes, which fits the 120
core-minutes of 60 minutes on 2 cores (Converter reference, Cost of CI).
Thimux's own runs take the model library without the kit's ngspice init.
That changes only the mismatch draw, and these runs have none.

Checks of the fits and the model
--------------------------------

The fitted nfet at tt 27 C on SKY130 was compared with a hand calculation
from two operating points of a hand-written nfet_01v8 (0.65/0.15 um, drain at
0.9 V) at a quarter and three quarters of the window (727.5 mV and
871.3 mV). The two currents, 2.854 uA and 16.374 uA, give
k = 268.6 uA/V^2 and VT = 624.4 mV by the two-point formula, against the fit's
255.0 uA/V^2 and 618.0 mV. The fit gives 3.055 uA at the lower point, 7%
above the operating point. ``tests/fit.test`` repeats this comparison with
bounds of 15% on k, 15 mV on VT and 10% on the current.

``tests/model.test`` checks the bisection against equation (4) typed out by
hand for a pure NAND4 block, a pure NOR4 block and a mixed block in the
paper's form, and with kN and kP unequal in both orders.
``tests/predict.test`` sweeps the pure blocks at tt 27 C and ss -40 C on
SKY130 and holds the stack form within 20 mV there.

The planted fault ``pmos_sign_flip`` adds the p-channel threshold where it
should be taken off. ``make predict-check`` (tt 27 C) then fails on both
kits, because the model finds no balance between the rails for the pure
NAND4 block. Sign-off runs it as a ``[[fault]]`` of each configuration.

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
curve cannot shrink the span. For each remaining pair every inner output
takes the candidate nearest its ideal point on that LSB. The pair with the
smallest largest |DNL| is kept, then the smallest largest |INL|, and ties go
to the lower code. When no pair is left the search fails and gives the
widest LSB that it found.

Choice of the candidates
------------------------

The builder minimises the total gate count of the seven banks subject to
three conditions:

- after the code search on the nominal curves, the largest |DNL| and the
  largest |INL| are at most 0.35 LSB at each of the fifteen conditions
  (``bank_dnl_lsb``, ``bank_inl_lsb``);
- the share of mismatch draws at tt 27 C that give a largest |DNL| of at
  most 0.5 LSB after the code search, each candidate moved by its own sigma,
  reaches 0.975 at the low end of its 95 % interval (``bank_yield``, 2000
  draws of seed 1, ``bank_draws`` and ``draw_seed``);
- no block holds more gates than the output's gate limit (``block_gates``,
  one value an output).

The transition depends only on the NAND4 share a / (a + b), so the first
phase works on compositions in lowest terms. It starts from pure blocks at
the outer ends of outputs 1 and 7 and from eight compositions spread over
the range of each inner output's ideal ratio, and it exchanges one candidate
at a time for another composition, keeping the switching order. While a
condition misses the limits, an exchange is taken when it lowers the summed
shortfall. Once every condition meets them, an exchange is taken when it
saves gates and every condition still meets them. The phase ends when no
single exchange does either, so its result is a local minimum of the gate
count, not a proven global one. The pure NOR4 block stays code 0 of output 1
and the pure NAND4 block code 7 of output 7.

The second phase adds gates for the mismatch yield. Each step takes, of two
kinds of move, the one that gains most yield for each gate it adds: a
candidate that the code search takes in the first 200 draws goes to its next
multiple (which switches at the same point and averages its mismatch over
more cells), or the unused candidate of most gates of an inner output gives
way to one of the three compositions nearest that output's ideal point at
tt 27 C, which gives the trim a second choice there. A move must keep the
nominal limits at every condition.

The plan asks for 0.975 of 200 draws. Met on one seed of 200 draws, the
figure is a chance result: a design scaled until seed 1 reached 195 of 200
gave 0.946 on 20,000 other draws (finding B1 of the design review). The builder therefore decides on 2000
draws and on the low end of the interval, and it reports the same bank on
20,000 draws of seed 2 beside it. The INL limit is not in the plan's
constraint list either. It was added because the code search ranks by DNL
first, and with 16-gate limits it took pairs with an INL of 0.6 LSB at
ss -40 C while holding the DNL.

Bank on SKY130
--------------

The full report, with every candidate, its sigma and the conditions whose
code search takes it, is ``doc/reports/bank_sky130.txt``, written by
``make bank-report KIT=sky130`` on 2026-12-25. With a gate limit of 12 for
every output the bank holds 196 gates and 2128 transistors in blocks and
muxes. The nominal limits bind the first phase, which ends at 170 gates,
and the yield binds the rest: eleven moves raised the bank to 196 gates and
the predicted yield to 0.9875 of 2000 draws (0.9816 to 0.9915 at 95 %),
with 0.9828 on 20,000 draws of seed 2.

.. list-table:: Code search on the nominal transition curves (``doc/reports/bank_sky130.txt``)
   :header-rows: 1

   * - condition
     - LSB (mV)
     - largest abs(DNL) (LSB)
     - largest abs(INL) (LSB)
   * - tt -40 C
     - 33.73
     - 0.283
     - 0.258
   * - tt 27 C
     - 47.95
     - 0.240
     - 0.210
   * - tt 125 C
     - 71.24
     - 0.239
     - 0.196
   * - ss -40 C
     - 28.56
     - 0.321
     - 0.321
   * - ss 27 C
     - 40.24
     - 0.259
     - 0.244
   * - ss 125 C
     - 61.46
     - 0.218
     - 0.218
   * - ff -40 C
     - 43.53
     - 0.260
     - 0.216
   * - ff 27 C
     - 60.02
     - 0.229
     - 0.207
   * - ff 125 C
     - 85.00
     - 0.222
     - 0.222
   * - sf -40 C
     - 32.97
     - 0.290
     - 0.234
   * - sf 27 C
     - 46.87
     - 0.251
     - 0.193
   * - sf 125 C
     - 70.06
     - 0.242
     - 0.190
   * - fs -40 C
     - 35.35
     - 0.273
     - 0.269
   * - fs 27 C
     - 50.15
     - 0.228
     - 0.228
   * - fs 125 C
     - 73.68
     - 0.219
     - 0.219
   * - ss -40 C, 1.62 V
     - 24.50
     - 0.424
     - 0.424
   * - ff 125 C, 1.62 V
     - 69.62
     - 0.240
     - 0.240

The two low-supply rows gate nothing. At ss -40 C and 1.62 V the bank misses
the 0.35 LSB of the bank limits (0.424 LSB on the curves, inside the
specification's 0.5 LSB), and the LSB of 24.50 mV stays above the 21 mV
floor.

The code search keeps the pure endpoints at all fifteen conditions. Over
the conditions output 3 uses three of its candidates, outputs 2 and 4 two,
and outputs 5 and 6 one. The other candidates are the cheapest compositions that
keep the switching order, and the mismatch draws use some of them. The
ideal NAND4:NOR4 ratios of the inner outputs over the fifteen conditions
are 0.075 to 0.146 (output 2), 0.299 to 0.541 (output 3), 0.988 to 1.492
(output 4), 3.261 to 3.868 (output 5) and 11.53 to 14.54 (output 6), on
the transition curves. Outputs 2 and 6 stay within the limits with blocks of
at most 12 gates (a1b10, a1b8 and a9b1), away from their ideal ratios, because the limit holds the steps
and not each output's own error.

These figures come from the curves, so they leave out the trim mux and the
wiring. The extracted slice of output 4 is measured by the sign-off bench,
and the trim rows of the specification stand pending until the calibrate
bench measures the extracted converter.

Check under mismatch
--------------------

``thimux montecarlo`` puts every candidate of the bank into one deck a seed
with the kit's mismatch models (``tt_mm``, plain ngspice init, no trim mux),
sweeps vin over the bank's range in 0.5 mV steps, reads each transition at
the inverter output and runs the code search, which is the specification's
Monte Carlo row before layout. It is the second simulation for the predicted
yield and runs outside CI (``make bank-mc``, about 45 core-minutes for 40
seeds). The report is ``doc/reports/bank_mc_sky130.txt``.

.. list-table:: Whole bank under mismatch, seeds 1 to 40 (``make bank-mc``, 2026-12-25)
   :header-rows: 1

   * - condition
     - samples with abs(DNL) at most 0.5 LSB
     - largest abs(DNL) of any sample (LSB)
   * - tt 27 C
     - 40 of 40
     - 0.416
   * - tt -40 C
     - 37 of 40
     - 0.662

The predicted yield at tt 27 C (0.983 on 20,000 draws) puts the expected
count at 39.3 of 40, and 40 of 40 were measured. At -40 C the LSB is about
30 % smaller, and 37 of 40 samples pass (seeds 7, 14 and 34 fail, at up to
0.662 LSB). The per-gate spread was measured at 27 C only, so the builder
does not hold the yield at -40 C. The specification's Monte Carlo row runs
at the typical corner and 27 C.

Run cost
--------

``make bank`` runs on every CI build. On a clean clone on 2026-12-25 (8
cores, six runs at once) the curves took 3.3 core-minutes over 17 conditions,
the mismatch decks and the 40 sampled blocks 17.6 core-minutes, and the
search 159 s in Tcl on one core, most of it in the mismatch phase
(Converter reference, Cost of CI).

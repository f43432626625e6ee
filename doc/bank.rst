Trim bank
=========

Every output of tflash3 has a bank of eight candidate threshold blocks,
ordered by switching point, and a 3-bit trim code that selects one of them
(code 0 is the lowest). ``thimux bank`` chooses the compositions of all
seven banks from the current-balance curves at the fifteen corner and
temperature conditions and from the per-gate mismatch measured at tt 27 C.
The netlist writer builds exactly this bank (``tslice1`` to ``tslice7`` and
``tflash3``), and the layout draws the slice of the output that the spec
names.

Inputs
------

``thimux curves`` sweeps one tied NAND4 and one tied NOR4 with their outputs
held at vdd/2 at every condition (tt, ss, ff, sf and fs at -40, 27 and
125 C, and ss -40 C and ff 125 C at 1.62 V), one ngspice run a condition,
each in its own folder and spread over the cores. A block of a NAND4 and
b NOR4 cells switches where a Inand + b Inor = 0, so these curves give every
composition's switching point before mismatch and wiring.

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
(40 instances of the same composition, decks of at most 96 gates, seeds from
41 on). The run fails when the two differ by more than a factor of 1.4,
which passes the 11 % standard error of a 40-sample spread and catches a
factor of 2.

.. list-table:: Switching-point sigma at tt 27 C (``make bank``, 2026-12-25)
   :header-rows: 1

   * - block
     - from the gate spread (mV)
     - over 40 sampled blocks (mV)
     - ratio
   * - tblk_a1b1
     - 9.36
     - 10.01
     - 0.94
   * - tblk_a6b6
     - 3.82
     - 3.74
     - 1.02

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
- at least 0.975 of 200 mismatch draws at tt 27 C (seed 1) give a largest
  |DNL| of at most 0.5 LSB after the code search, each candidate moved by its
  own sigma (``bank_yield``, ``bank_draws``, ``draw_seed``);
- no block holds more gates than the output's gate limit (``block_gates``,
  one value an output).

The switching point depends only on the NAND4 share a / (a + b), so the
search first works on compositions in lowest terms. It starts from pure
blocks at the outer ends of outputs 1 and 7 and from eight compositions
spread over the range of each inner output's ideal ratio, and it exchanges
one candidate at a time for another composition, keeping the switching
order. While a condition misses the limits, an exchange is taken when it
lowers the summed shortfall. Once every condition meets them, an exchange is
taken when it saves gates and every condition still meets them. The search
ends when no single exchange does either, so the result is a local minimum
of the gate count, not a proven global one. The pure NOR4 block stays code 0
of output 1 and the pure NAND4 block code 7 of output 7.

Multiples of a composition switch at the same point and average the
mismatch over more cells. While the predicted yield is short, the candidate
whose next multiple gains most yield for each added gate is scaled up, within
its gate limit. The INL limit is not in the plan's constraint list. It was
added because the code search ranks by DNL first, and with 16-gate limits it
took pairs with an INL of 0.6 LSB at ss -40 C while holding the DNL.

Bank on SKY130
--------------

The full report, with every candidate, its sigma and the conditions whose
code search takes it, is ``doc/reports/bank_sky130.txt``, written by
``make bank-report KIT=sky130`` on 2026-12-25. With a gate limit of 12 for
every output the bank holds 186 gates and 2048 transistors in blocks and
muxes. The nominal limits bind the compositions (173 gates), and the yield
binds the multiples: eight steps to the next multiple raised the bank to
186 gates and the predicted yield to exactly 0.975.

.. list-table:: Code search on the nominal curves (``doc/reports/bank_sky130.txt``)
   :header-rows: 1

   * - condition
     - LSB (mV)
     - largest abs(DNL) (LSB)
     - largest abs(INL) (LSB)
   * - tt -40 C
     - 33.72
     - 0.341
     - 0.341
   * - tt 27 C
     - 47.94
     - 0.275
     - 0.242
   * - tt 125 C
     - 71.23
     - 0.238
     - 0.142
   * - ss -40 C
     - 28.72
     - 0.312
     - 0.312
   * - ss 27 C
     - 40.39
     - 0.292
     - 0.289
   * - ss 125 C
     - 61.56
     - 0.251
     - 0.184
   * - ff -40 C
     - 43.13
     - 0.287
     - 0.287
   * - ff 27 C
     - 59.69
     - 0.227
     - 0.157
   * - ff 125 C
     - 84.80
     - 0.168
     - 0.152
   * - sf -40 C
     - 32.97
     - 0.345
     - 0.345
   * - sf 27 C
     - 46.87
     - 0.280
     - 0.255
   * - sf 125 C
     - 70.07
     - 0.239
     - 0.160
   * - fs -40 C
     - 35.34
     - 0.329
     - 0.329
   * - fs 27 C
     - 50.15
     - 0.277
     - 0.215
   * - fs 125 C
     - 73.69
     - 0.216
     - 0.136
   * - ss -40 C, 1.62 V
     - 24.61
     - 0.439
     - 0.439
   * - ff 125 C, 1.62 V
     - 69.53
     - 0.221
     - 0.168

The two low-supply rows gate nothing. At ss -40 C and 1.62 V the bank misses
the 0.35 LSB of the bank limits (0.439 LSB, still inside the specification's
0.5 LSB), and the LSB of 24.61 mV stays above the 21 mV floor.

The code search keeps the pure endpoints at all fifteen conditions, and each
inner output uses one or two of its candidates (output 4 takes code 3 at
eight conditions and code 4 at the other seven). The
nominal positions inside the span move so little over the conditions that
one composition holds each inner output within the limits. The other
candidates are the cheapest compositions that keep the switching order, and
the mismatch draws use them. The ideal NAND4:NOR4 ratios of the inner
outputs over the fifteen conditions are 0.084 to 0.149 (output 2),
0.340 to 0.550 (output 3), 1.106 to 1.519 (output 4), 3.481 to 4.093
(output 5) and 11.87 to 15.96 (output 6). Outputs 2 and 6 stay within the
limits with blocks of at most 12 gates (a1b7 and a10b1), away from their
ideal ratios, because the limit holds the steps and not each output's own
error.

These figures come from the curves, so they leave out the inverter's own
threshold, the mux and the wiring. The extracted slice of output 4 is
measured by the sign-off bench, and the trim rows of the specification
stand pending until the calibrate bench measures the extracted converter.

Run cost
--------

``make bank`` runs on every CI build. In the ``.ci/run`` of a clean clone
on 2026-12-25 (8 cores, eight runs at once) the curves took 95 s of ngspice
over 17 runs, the mismatch decks and the sampled blocks 412 s over 46 runs,
and the search about 8 s of Tcl. The whole CI run took 7 min 45 s.

Design review
=============

The plan of Thimux was reviewed before any design work by reviewers who had
only the requirements and the plan, and the plan was changed for every fault
they could show (Design review of the Thimux plan). The table keeps each
finding with the test or run that covers it. Where that part of the design is
not built yet, the entry says so and the item stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Off-channel leakage at 125 C. A SKY130 switch with a 20 um pfet_01v8
       at L = 0.15 um leaks 1.8 to 2.4 uA at ff. On SG13G2 no thin-oxide
       transmission gate holds both 1 kOhm and 10 nA.
     - high
     - SKY130 PMOS at L of 0.5 um or more, no lvt. SG13G2 switch in thick
       oxide with gates at a 3.3 V vddio through a level shifter.
     - Pending: spec leak at every corner at 125 C, with the joint sweep of
       on-resistance and leakage behind the sizes, once amux4 is built.
   * - R2
     - Settling budget. About 6 pF of bank through the 50 Ohm source, the
       poly resistor and the switch. A thin-oxide SG13G2 switch alone needs
       20 to 24 ns at ss -40 C.
     - high
     - R times C under 7.2 ns over the whole path, poly resistor at most
       200 Ohm, switch at most about 900 Ohm at ss -40 C, capacitance taken
       from the extracted netlist.
     - Pending: spec settle at ss at -40, 27 and 125 C, and the input
       capacitance of the extracted converter against a hand count of cells.
   * - R3
     - Candidate spacing and span. At ss -40 C compositions of up to 12 gates
       reach only 108 to 114 mV of the 172 mV span, and a 320-cell bank steps
       0.5 to 1.5 LSB.
     - high
     - Bank built from exact current-balance curves at all 15 conditions,
       with pure blocks as the outer candidates of outputs 1 and 7.
     - The current-balance curves exist (``thimux curves``) and agree with a
       DC sweep of the block itself within 0.5 uV at tt 27 C (``thimux
       compare``, ``tests/curves.test``). The bank over 15 conditions and the
       rows dnl_trim, inl_trim and lsb are pending.
   * - R4
     - Prediction at the ends. The paper's series form misses pure blocks by
       19 to 28 mV, above the 20 mV of the predict row.
     - high
     - Fit each four-transistor stack as its own device and judge the stack
       form, with the paper's form printed beside it.
     - Both forms against DC sweeps of every block of up to 12 gates at the
       15 conditions (``make predict-report``, Threshold model reference):
       the stack form stays within 16.0 mV on SKY130 and 11.3 mV on SG13G2,
       the paper's form misses the SKY130 pure blocks by up to 27.6 mV.
       ``tests/predict.test`` sweeps the pure blocks at tt 27 C and
       ss -40 C, and CI runs ``make predict-short``. The predict row on the
       trim bench is pending.
   * - R5
     - Code search ranked by DNL alone picks an LSB of 13.6 to 15.1 mV at
       ss -40 C.
     - high
     - Drop every endpoint pair whose LSB is below 21 mV before ranking, and
       fail with a message when no pair is left.
     - Pending: the calibration and its unit tests.
   * - R6
     - Run budget. About 90 converter runs a kit, and a DC sweep of 2,800
       transistors took 15 to 158 s, so CI could exceed 100 minutes.
     - high
     - Time one extracted session first, sweep coarse over the span and fine
       near crossings, hold one run to 60 s and 2.5 GB.
     - One extracted slice run (776 transistors, coarse and fine sweep) is
       recorded in the Slice of one output reference, section Run budget:
       38.4 s and 579 MB alone with the kit's init, 94 to 118 ms a DC point
       inside sign-off. The calibrate session of the whole converter is
       pending (see also S4).
   * - R7
     - Signs and polarities of the HBM zap and of leakage. Ideal supplies
       absorb the zap, so the printed peak is optimistic.
     - medium
     - Print magnitudes, each polarity on its own line, zap with the rails
       unpowered and a stated model of the power clamp.
     - Pending: hbm and leak benches, each with a hand calculation at one
       point.

Findings on the first slice
---------------------------

The slice of output 4 changed the plan: a slice is a stack of nine rows (the
mux row and one row a candidate) rather than one row, blocks are padded to
twelve gate slots, and the eight candidates are chosen at tt 27 C only. This
change was reviewed in the same way, by a reviewer given the requirements,
the plan and the slice reference. The reviewer worked with curves at all
fifteen conditions, 40-seed mismatch runs of the extracted slice and a deck
of seven extracted slices. Those figures were read from the reviewer's runs
and not rerun here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The choice by least squares against fixed targets does not bound the
       step between candidates. The tt 27 C bank has a largest step of
       12.69 mV (0.353 LSB) between codes 5 and 6, and the curves at the
       fifteen conditions give 0.32 to 0.41 LSB.
     - high
     - The slice table now prints every step and the largest step in mV and
       LSB. A choice that minimises the largest step over all conditions
       belongs to the bank builder.
     - ``tests/bank.test`` (bank-step cases) for the printed step. Pending:
       ``thimux:bank``, with a bank report that fails on a step over the
       limit at any condition.
   * - S2
     - Eight candidates of at most 12 gates cannot hold 0.25 LSB over the
       fifteen conditions with the ideal point 0.75 LSB inside the window:
       the best largest step is 0.392 LSB (0.357 with 16 gates, 0.312 with
       20). Mismatch spreads a candidate by 3.9 to 9.4 mV, and in 40 of 40
       seeds the largest gap between sorted transitions exceeds 0.25 LSB
       (median 0.52 LSB).
     - high
     - None yet. The candidate count, the gate limit or the step that the
       DNL row really needs must be settled by the bank builder with a
       mismatch run. No limit is changed.
     - Pending: ``thimux:bank`` and ``tflash_sky130:spec:mc_trim_yield``.
   * - S3
     - The choice kept only the smallest block of each ratio. Over 40 seeds
       a1b1 spreads 9.30 mV against 3.20 mV for a6b6 at the same nominal
       point, and on the extracted slice the codes fall out of order in 32
       of 40 seeds.
     - high
     - Of the compositions at one switching point the one with most gates is
       kept. The slice grows from 63 to 87 gates (a6b6, a6b4 and a8b4 in
       place of a1b1, a3b2 and a2b1).
     - ``tests/bank.test`` (bank-same-point-most and its reversed order), and
       the slice table in the Slice of one output reference. The mismatch
       run of the slice is pending with ``thimux:bank``.
   * - S4
     - A deck of seven extracted slices (4,088 transistors) with the kit's
       ngspice init needs 2.84 GB and 266 s for an operating point and a
       181-point sweep, above the 2.5 GB and 60 s of one calibrate session.
       The first slice figure, taken without the kit's init, understated
       the time per point by about five times.
     - high
     - The run budget in the Slice of one output reference is now measured
       with the kit's init, as sign-off runs it. Calibrating slice by slice
       (about 0.44 GB and 21 s each) belongs to the calibrate bench.
     - Recorded slice run in the Slice of one output reference (776
       transistors, 38.4 s and 579 MB with the kit's init). Pending:
       ``tflash_sky130:spec:dnl_trim`` and the timing of one calibrate
       session.
   * - S5
     - Projection from one slice: the extracted slice loads vin with 0.54 pF
       away from its window and 1.83 pF at 795 mV (29 fF a gate, against
       19 fF assumed), so seven slices present 5.0 to 8.2 pF, and with
       1.2 kOhm the last crossing comes after 21.0 to 24.2 ns.
     - medium
     - None yet. The path resistance must be set from the measured C(v) of
       the extracted converter, not from the plan's 6 pF.
     - Pending: ``tflash_sky130:spec:settle`` and the input capacitance of
       the extracted converter against a hand count.
   * - S6
     - The slice reference said that the sf and fs windows cannot reach the
       ideal point. Measured against each condition's own ideal point the
       candidates sit at -0.84 to +0.86 LSB at sf 27 C and -0.90 to +0.83 LSB
       at fs 27 C, so the ideal point moves with the window.
     - low
     - The sentence is replaced by the measured positions.
     - The Slice of one output reference, section Transitions after
       extraction.

Checked and found sound by the reviewer: the trim bit order and the
code-to-candidate order through the extracted mux (every code selects its
candidate within 0.5 mV), DRC and LVS of all ten cells, the agreement of
pre-layout and extracted crossings, the inverter offset (5.73 to 5.75 mV for
mixed blocks, 4.18 to 4.24 mV for pure ones), the slice bench at ss -40 C,
ff 125 C, ss 125 C, fs -40 C and sf 125 C, the cost of the padding (area
only), the alternation of rails, and the resistance of a vin column through
seven slices (about 67 Ohm).

Cases from a second reading of the plan
---------------------------------------

Two cases were raised by reading the plan and the specification without
simulation. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - At the lowest supply that the specification allows, slow and cold,
       even the pure blocks might not span 20 mV a code. Measured on the
       current-balance points of the pure blocks at ss -40 C: 147.7 mV at
       1.62 V on SKY130 (an endpoint LSB of 24.6 mV), so the case does not
       hold there, but 124.2 mV at 1.08 V on SG13G2 (20.7 mV). That meets
       the specification's 20 mV and falls below the 21 mV floor of the
       code search, which would then find no endpoint pair.
     - medium
     - None yet. The SG13G2 bank and its code search must be checked at
       ss -40 C and 1.08 V before that bank is frozen. No limit is changed.
     - The window of the ``ss_-40_1.08V`` and ``ss_-40_1.62V`` fits in
       ``doc/reports/predict_sg13g2.txt`` and ``predict_sky130.txt``.
       Pending: ``thimux:crossings`` and the SG13G2 trim rows.
   * - C2
     - No bench has to turn on every mux channel. A decoder that turns on
       no switch for one select code, or swaps two codes, passes ron and
       settle run on one channel, passes leak (which sees each channel
       only when off) and passes LVS against the same faulty source.
     - high
     - Select code n joins pad n to vout. The ron bench runs all four codes,
       each from its own pad, and reports the largest, and the leak bench
       takes every off pad under every select code.
     - Not built yet: amux4. The rule stands in the pending ron and leak
       rows of both kits.

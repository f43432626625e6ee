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
     - Pending: the threshold model, spec predict at 15 conditions and the
       unit test of pure-block prediction.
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
     - One extracted slice run (584 transistors, coarse and fine sweep) is
       recorded in the Slice of one output reference, section Run budget:
       9.6 s and 579 MB alone, 56 to 71 ms a DC point inside sign-off. The
       calibrate session of the whole converter is pending.
   * - R7
     - Signs and polarities of the HBM zap and of leakage. Ideal supplies
       absorb the zap, so the printed peak is optimistic.
     - medium
     - Print magnitudes, each polarity on its own line, zap with the rails
       unpowered and a stated model of the power clamp.
     - Pending: hbm and leak benches, each with a hand calculation at one
       point.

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
     - ``thimux bank`` on the curves at all fifteen conditions (Trim bank
       reference, ``doc/reports/bank_sky130.txt``): with blocks of up to 16
       gates and pure blocks of four gates at outputs 1 and 7 the code
       search keeps the pure endpoints everywhere and the largest nominal
       |DNL| at 0.128 LSB (ff 27 C) or less, LSB 28.56 mV at ss -40 C.
       ``tests/bank.test`` and ``tests/codes.test`` cover the builder and
       the search. ``thimux compare`` agrees with a DC sweep of
       the block within a few uV, but that is no independent check: with the
       block output free it reaches the inverter threshold where the summed
       currents of the curves are zero, by Kirchhoff's law, so the agreement
       shows only the instance counts. The independent checks are the threshold model against DC
       sweeps (R4) and the transitions of the extracted slice. The trim
       bench on the extracted converter meets dnl_trim, inl_trim and lsb at
       all fifteen conditions: largest |DNL| 0.129 LSB (ff 27 C), largest
       |INL| 0.119 LSB (sf -40 C), LSB 28.53 mV at ss -40 C (Calibration
       reference, ``doc/reports/trim_sky130.txt``).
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
       ss -40 C, and CI runs ``make predict-short``. On the trim bench the
       predict row, over the 56 extracted candidates with blocks of up to
       16 gates, is at most 16.27 mV (ss 125 C).
   * - R5
     - Code search ranked by DNL alone picks an LSB of 13.6 to 15.1 mV at
       ss -40 C.
     - high
     - Drop every endpoint pair whose LSB is below 21 mV before ranking, and
       fail with a message when no pair is left.
     - ``thimux::codes::search``, used by the bank builder and to be used by
       the calibrate bench. ``tests/codes.test``: a hand-computed DNL and INL
       case, unequal candidates in both orders, ties, a pair of 20.99 mV
       dropped for a bent one of 30 mV, a pair exactly at the floor, no pair
       left, and empty or garbled tables. Pairs within the specification's
       limits now rank widest first (P1). The trim bench runs the same
       search on the 56 transitions measured in each session, and fails
       when no pair reaches the floor (``tests/calibrate_cli.test``,
       calibrate-cli-floor).
   * - R6
     - Run budget. About 90 converter runs a kit, and a DC sweep of 2,800
       transistors took 15 to 158 s, so CI could exceed 100 minutes.
     - high
     - Time one extracted session first, sweep coarse over the span and fine
       near crossings, hold one run to 60 s and 2.5 GB.
     - Every extracted slice and the extracted tflash3 timed alone with
       sign-off's ngspice init (Converter reference, Run budget): a slice
       of 264 to 352 transistors takes 24 to 62 ms a DC point, 6.5 to 15 s
       for its bench of about 220 points, and 347 to 474 MB; tflash3 (2,128
       transistors) takes 8.6 to 12.1 s for its operating point, 2.9 to
       3.7 s a DC point and 1.50 GB. The SKY130 sign-off without the
       calibration took 30.1 core-minutes alone on an idle machine, and all
       of CI 76 core-minutes by stage (Converter reference, Cost of CI). A
       calibrate session in the shape of the slice bench would take about
       42 s, and the reference gives the cuts that bring it to an estimated
       19 s at a corner and 26 to 28 s for a mismatch sample (T2, T3). The
       trim bench replaced the DC sweeps with transient ramps, since a DC
       point under sign-off's init is a full operating point. Its session
       took 13.4 to 17.0 s at the fifteen conditions of a full sign-off run
       and 14.8 s at tt 27 C alone on one core, and the whole SKY130
       sign-off 28.4 core-minutes (Calibration reference, Run budget).
   * - R7
     - Signs and polarities of the HBM zap and of leakage. Ideal supplies
       absorb the zap, so the printed peak is optimistic.
     - medium
     - Print magnitudes, each polarity on its own line, zap with the rails
       unpowered and a stated model of the power clamp.
     - Pending: hbm and leak benches, each with a hand calculation at one
       point.

Findings on the bank and calibration change
-------------------------------------------

The bank section of the plan was changed once the first slice existed:
candidates are chosen by the trimmed DNL over the fifteen conditions and a
predicted mismatch yield, the gate limit is set per output, and calibration
runs in two stages. The change was reviewed by a reviewer given the
requirements, the changed plan and the project as built (Design review of the
Thimux plan, Review of the bank and calibration change). The run times of R8
and the mismatch shift of R9 come from the reviewer's decks and were not
rerun here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R8
     - Stage 2 on the whole converter. Seven pre-layout slices on one vin
       (5,432 transistors) took 60 s for the operating point, 4.2 s a DC
       point and 3.78 GB, so about 88 sessions a kit would take over two
       hours of CI.
     - high
     - Both stages run slice by slice on the extracted slices, and the
       whole converter is simulated only for settling and one nominal DC
       check. The top-level straps are sized so that the mid-scale current
       drops less than 1 mV across them.
     - Every slice and tflash3 are laid out and signed off in DRC, LVS and
       extraction, tflash3 with wire resistance. The idd bench reads the
       drop from the ports to the candidate inverters at 27 C and 125 C
       (rows supply_drop and supply_drop_hot): 0.810 mV at ff 125 C, the
       largest current, in the sign-off run of 2026-12-26 04:38 (Converter
       reference, Supply drop; W2 and R21). ``make dccheck`` runs the whole
       resistance extraction at tt 27 C and ff 125 C against the slice
       benches and the trim bench, both on slices cut with their wiring,
       and finds them within 0.275 mV (W7, X1). The trim bench runs both
       stages slice by slice on the slices cut from the extracted tflash3.
   * - R9
     - Mismatch across decks. The kit draws mismatch in the order the
       netlist is expanded, so one seed gives other devices in another deck
       and the estimated yield falls from 1.00 to 0.83.
     - high
     - Each slice of a sample gets its own seed derived from the sample's
       seed, and both stages of a slice run in one deck.
     - The trim bench gives slice N of sample s the seed 100 s + N and
       keeps each slice's live session from stage 1 to stage 2.
       ``tests/calibrate.test``: calibrate-live-same-seed (a slice of kit
       devices under the kit's mismatch models, rerun with one seed, gives
       its eight transitions again within 0.01 mV) and
       calibrate-live-two-slices (the seeds of slices 1 and 2 of one sample
       draw apart). ``tests/calibrate_cli.test``, calibrate-cli-seed: the
       seven decks of sample 3 carry seeds 301 to 307. The bank's own
       mismatch decks take only a spread from each gate kind, so no sample
       has to be repeated across decks there (``tests/curves.test``,
       curves-mismatch-live).
   * - R10
     - Input load. The plan's 3 fF a gate away from the window is half the
       extracted 6.2 fF, and near the ends of the span two banks that share
       compositions switch together, so a 572-gate bank presents 4.7 to
       7.7 pF.
     - medium
     - The vin load is taken from the extracted C(v) of the chosen bank, and
       the poly resistor and switch are sized from it.
     - ``make load``: C(vin) of the extracted tflash3 at tt 27 C (Converter
       reference, Input load) is 1.96 pF below the span and 1.72 pF above
       it, within 0.7 % of a count of gates and wiring, 2.80 pF at the
       centre of code 0, 2.25 pF at the centre of code 7 and 4.45 pF at
       730 mV, the largest sample, where shared mixed compositions switch
       together. That leaves 1.62 kOhm for the path to vin, or about
       1.2 kOhm with the path delay and load at ss -40 C (T1, T7). Pending:
       the settle bench (``tflash_sky130:spec:settle``).

Findings on the bank builder
----------------------------

The bank builder as first built (186 gates, curves held at vdd/2, the yield
met on 200 draws) was reviewed by a reviewer given only the requirements,
the plan and the changed plan as built (the Trim bank and Slice of one
output references, the bank report and the spec file). The reviewer worked
cases with pre-layout ngspice runs of the whole bank under the kit's
mismatch models (40 seeds at 27 C, 20 at -40 C, plain ngspice init, no trim
mux) and with the package's own yield code. Those figures were read from
the reviewer's runs. The builder was changed for B1, B2 and B5, and the
figures of the changed bank below come from runs here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - The predicted yield held only for seed 1. The scale-up stopped at
       the first design that reached 0.975 on the 200 draws of seed 1. On
       the same bank 98 of seeds 2 to 101 gave less (mean 0.948), and
       20,000 draws gave 0.946.
     - high
     - The yield is decided on 2000 draws and on the low end of its 95 %
       interval, and the same bank is reported on 20,000 draws of another
       seed.
     - ``make bank``: 0.9875 of 2000 draws (0.9816 to 0.9915 at 95 %) and
       0.9828 on 20,000 draws of seed 2 for the changed bank of 196 gates.
       ``tests/bank.test`` (bank-interval-hand,
       bank-yield-hand, bank-yield-order).
   * - B2
     - The 40-sample Monte Carlo passed with no margin. The whole bank at
       tt 27 C, seeds 1 to 40, passed in 36 of 40 samples, exactly the
       specification's 90 %. Inner outputs 2, 5 and 6 had one usable
       candidate each, and the inverter offset, which the curves at vdd/2
       leave out, took the nominal worst case from 0.345 to 0.434 LSB at
       sf -40 C.
     - high
     - The curves hold the gate outputs at the inverter threshold, so the
       bank works on transitions. The mismatch phase can give an inner
       output a second candidate near its ideal point as well as scale a
       used one up.
     - ``thimux montecarlo`` on the changed bank (``make bank-mc``,
       ``doc/reports/bank_mc_sky130.txt``): 40 of 40 samples at tt 27 C,
       worst 0.416 LSB. The row itself is pending on the extracted
       converter.
       ``tests/curves.test`` (curves-sky130-agree, now on the inverter
       output).
   * - B3
     - Cold samples could not be trimmed. At tt -40 C, seeds 1 to 20, only
       14 of 20 samples reached 0.5 LSB (worst 0.780). The builder checks
       the yield at tt 27 C only, and the specification's row runs at tt.
     - medium
     - None in the builder. The per-gate spread is measured at 27 C only.
       The changed bank was run at -40 C to show where it stands.
     - ``make bank-mc`` on the changed bank: 37 of 40 samples at tt -40 C,
       worst 0.662 LSB. Nothing gates it.
   * - B4
     - The run budget missed by a factor of four. Every slice now spans from
       the pure NOR4 block to the pure NAND4 block, so the slice bench needs
       181 + 613 + 104 DC points and 19.1 s. Seven slices take 134 s a
       session against the 30 s of the plan.
     - medium
     - The slice benches (``thimux transitions``) sweep in 3 mV steps only
       within 6 mV of the transitions predicted from the curves, and in
       0.5 mV steps only over the step in which each candidate crossed. The
       calibration is to run the same stage 1 on every slice.
     - Slice benches at tt, ss and ff: 216 to 228 points a slice with all
       eight codes, against 898. Stage 1 and one code on the extracted
       ``tslice4`` at tt: 131 points and 3.8 to 4.9 s, so 27 to 34 s for
       seven slices (Slice of one output reference, Run budget). Pending:
       ``tflash_sky130:spec:dnl_trim`` and the timing of one whole
       calibrate session.
   * - B5
     - The docs claimed more than was run: the calibration was said to see
       the pure and mixed offsets, the offset difference was given from
       27 C runs only, and the low-supply figure came from curves at vdd/2.
     - low
     - The offsets now enter the bank through the curves, the text says
       which runs give each figure, and the low-supply rows come from the
       same transition curves.
     - The Trim bank and Slice of one output references.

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
     - The targets are gone. The bank builder holds the largest |DNL| and
       |INL| after the code search at every one of the fifteen conditions,
       which bounds the steps between the chosen transitions rather than
       between candidates.
     - ``thimux bank`` and its report (Trim bank reference): 0.321 LSB or
       less at every condition. ``tests/bank.test`` (bank-build, bank-meets-limit,
       bank-holds-inl, bank-inl-refused).
   * - S2
     - Eight candidates of at most 12 gates cannot hold 0.25 LSB over the
       fifteen conditions with the ideal point 0.75 LSB inside the window:
       the best largest step is 0.392 LSB (0.357 with 16 gates, 0.312 with
       20). Mismatch spreads a candidate by 3.9 to 9.4 mV, and in 40 of 40
       seeds the largest gap between sorted transitions exceeds 0.25 LSB
       (median 0.52 LSB).
     - high
     - The bank is judged by the DNL after the code search on the curves
       (0.35 LSB at most) and by a predicted mismatch yield from the
       measured per-gate spread, not by the step between candidates. No
       limit is changed.
     - ``make bank``: per-gate spread from 240 draws of each gate at tt
       27 C, checked against 40 sampled blocks (a1b1 9.93 against 10.06 mV,
       a6b6 4.05 against 3.91 mV); a bank of 196 gates within 12 gates a
       block meets 0.321 LSB nominally, a predicted yield of 0.9875 of 2000
       draws, and 40 of 40 samples of a transistor-level Monte Carlo of the
       whole bank before layout. On the extracted converter the trim bench
       passes mc_trim_yield in 40 of 40 samples, largest |DNL| 0.436 LSB
       (218-gate bank, Calibration reference).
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
     - A deck of seven extracted slices of the older 63-gate slice (4,088
       transistors) with the kit's ngspice init needs 2.84 GB and 266 s for
       an operating point and a 181-point sweep, above the 2.5 GB and 60 s
       of one calibrate session. The first slice figure, taken without the
       kit's init, understated the time per point by about five times.
     - high
     - The run budget in the Slice of one output reference is measured with
       the kit's init, as sign-off runs it, and calibration runs slice by
       slice.
     - The 87-gate slice of the earlier bank took 38.4 s and 579 MB alone
       (776 transistors). Every slice of the present bank and the whole
       tflash3 are timed alone in the Converter reference, Run budget, and
       calibration is planned slice by slice from those figures, with a
       session estimated at 19 s at a corner and 26 to 28 s for a mismatch
       sample after three cuts of the sweep plan (T2). The session as
       built takes 14.8 s at tt 27 C and 16.6 s for mismatch sample 5 on
       one core, and its seven live slices peak at 1.68 GB together
       (Calibration reference, Run budget).
   * - S5
     - Projection from one slice: the extracted slice loads vin with 0.54 pF
       away from its window and 1.83 pF at 795 mV (29 fF a gate, against
       19 fF assumed), so seven slices present 5.0 to 8.2 pF, and with
       1.2 kOhm the last crossing comes after 21.0 to 24.2 ns.
     - medium
     - The path resistance is set from the measured C(v) of the extracted
       converter, not from the plan's 6 pF: at most 1.62 kOhm in all.
     - ``make load`` (Converter reference, Input load): C(vin) of the
       extracted converter against a count of gates and wiring, 1.72 to
       4.45 pF over the samples, 3.37 pF on average over a step from the
       centre of code 0 to that of code 7, which leaves 1.62 kOhm for the
       path. Pending: ``tflash_sky130:spec:settle``.
   * - S6
     - The slice reference said that the sf and fs windows cannot reach the
       ideal point. Measured against each condition's own ideal point the
       candidates sit at -0.84 to +0.86 LSB at sf 27 C and -0.90 to +0.83 LSB
       at fs 27 C, so the ideal point moves with the window.
     - low
     - The sentence is replaced by the measured positions.
     - The Slice of one output reference, section Transitions after
       extraction.

Checked and found sound by the reviewer, in runs whose decks are not in the
repository and which were not rerun here: the trim bit order and the
code-to-candidate order through the extracted mux (every code selects its
candidate within 0.5 mV), DRC and LVS of all ten cells, the agreement of
pre-layout and extracted crossings, the inverter offset at tt (5.73 to
5.75 mV for mixed blocks, 4.18 to 4.24 mV for pure ones), the slice bench at
ss -40 C, ff 125 C, ss 125 C, fs -40 C and sf 125 C, the cost of the padding
(area only), the alternation of rails, and the resistance of a vin column
through seven slices (about 67 Ohm). Of these, the code order through the
mux is now measured by the slice bench at every corner (``out0_mv`` to
``out7_mv`` and the row ``slice_mux_err``), and DRC and LVS run on every
sign-off.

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
     - None yet on SG13G2. The SG13G2 bank and its code search must be
       checked at ss -40 C and 1.08 V before that bank is frozen. No limit is
       changed.
     - SKY130: the bank report carries ss -40 C and ff 125 C at 1.62 V as
       rows that gate nothing. At ss -40 C and 1.62 V the code search finds
       LSB 24.50 mV with pure endpoints and a largest |DNL| of 0.424 LSB,
       above the bank's 0.35 and inside the specification's 0.5
       (``doc/reports/bank_sky130.txt``). SG13G2: the window of the
       ``ss_-40_1.08V`` fit in ``doc/reports/predict_sg13g2.txt``. Pending:
       ``thimux:crossings`` and the SG13G2 trim rows.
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

Findings on the whole converter and the session plan
----------------------------------------------------

The whole-converter layout (Slice of one output reference, Converter and
Converter supply) and the plan of the calibrate session (Converter
reference, Run budget) were read by one reviewer given the requirements,
the plan and those sections. The reviewer ran decks of kit cells at
schematic level with ngspice's plain init, not the extracted netlists, and
modelled the code search in Gaussian draws on the bank's switching points
and spread. Those decks are not in the repository and were not rerun here.
SG13G2 was not looked at.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - The budget of R times C under 7.2 ns leaves about 1 ns for the
       block, inverter and mux. At ss -40 C the outer candidates (output 7
       on ``tblk_a4b0`` at code 7, output 1 on ``tblk_a0b5`` at code 0)
       take 5.3 to 5.8 ns from an ideal step to the thermometer output, and
       with an input of 7.2 ns time constant the bits settle at 24.7 and
       24.8 ns, past 20 ns. At ss 125 C they settle at 20.2 and 20.6 ns.
       The path then allows R times C of at most 5.4 ns, about 1.21 kOhm
       with the 4.45 pF sample instead of 1.62 kOhm.
     - high
     - The path resistance is set from a transient of the extracted outer
       slices at ss -40 C with an exponential input before the mux switch
       and the poly resistor are sized.
     - Not run yet. Pending: the settle rows of both kits, whose bench runs
       amux4 and tflash3 together.
   * - T2
     - The 19 s session was planned from windows around the nominal
       transitions. A mismatch sample moves each candidate by 4 to 13 mV
       (one sigma at tt 27 C), so nearly every mismatch session would miss
       some of its 6 to 9 mV windows. Windows widened by 3 to 4.4 sigma take
       69 to 78 points a slice, 26 to 28 s a session.
     - high
     - Mismatch sessions are budgeted on their own with windows set from
       each candidate's spread (Converter reference, Calibrate session).
       The sound parts of the plan stand: the 1 mV fine bracket errs by at
       most 0.036 mV and the output lies -1.03 to +0.01 mV from its
       candidate, inside the 1.5 mV of stage 2.
     - The trim bench keeps the nominal windows under mismatch and finds a
       crossing outside them by extending the coarse ramp on the side where
       it must lie (``tests/calibrate_cli.test``, calibrate-cli-extended).
       The 40 mismatch sessions of a full sign-off run took 15.0 to 18.4 s
       each.
   * - T3
     - The core-minute budget did not count the rest of CI. The plan took
       45 core-minutes a kit less the SKY130 sign-off, but two kits at 45
       each leave 30 of the 120 core-minutes of 2 cores for building and
       testing, and those took 76 in the stages of the last clean clone.
       The fine bracket at 1 mV is 6 points, not 5.
     - medium
     - The budget is taken over the whole CI by stage (Converter reference,
       Cost of CI): 44 core-minutes are left for the sessions of both kits,
       against an estimated 32.
     - Each CI stage timed with ``/usr/bin/time`` on a clean clone. The
       session itself: Calibration reference, Run budget.
   * - T4
     - A set of takeable candidates from 500 draws misses codes wanted in
       0.1 to 1.3 % of samples (output 4 at code 1, output 5 at code 2).
       In a 40-sample run that leaves a 7 to 32 % chance that one sample is
       trimmed with a code whose transition was never resolved, and the set
       was drawn at 27 C only.
     - medium
     - After the code search, every unresolved candidate whose curve
       prediction could lie nearer the ideal point than the chosen one is
       resolved in the same session and the search repeated. The set is
       drawn at every condition.
     - The trim bench resolves all eight candidates of every slice in
       every session, so no code can be taken unresolved, and no set is
       drawn.
   * - T5
     - The straps were sized for 4 mA at 27 C. A schematic bank at ff 125 C
       draws up to 6.73 mA (at 905 mV), which drops 0.735 mV on vdd and
       0.765 mV on vss by the method of the Converter supply section, and
       about 1 mV a net with the high ends of the kit's sheet and via
       resistances. The slices' own supply network was sized at 9 uA a
       gate against 34 uA a gate there.
     - low
     - Each net stays under 1 mV at the nominal resistances, and the error
       is about 0.02 LSB of the 85 mV LSB at ff 125 C. The straps are
       resized if the idd sweep at ff 125 C on the extracted converter
       exceeds 6.73 mA.
     - Not run: the corners of sign-off are at 27 C. Pending:
       ``thimux:crossings``, the shortest benches at ff 125 C.
   * - T6
     - A session that keeps all seven slice decks open across the code
       search holds 394 + 474 + 384 + 347 + 394 + 463 + 384 = 2,840 MB,
       above the 2.5 GB of one run (R6).
     - low
     - Each slice deck is closed after stage 1 and reopened for stage 2,
       which needs the same mismatch draw on reopening, or sign-off's
       ``-j`` is set from 2.84 GB a job.
     - The seven live slice sessions peak at 1.68 GB summed (resident size
       of every ngspice sampled every 0.2 s, tt 27 C and mismatch sample 5),
       since each ramp's plot is dropped once written, so they stay open.
   * - T7
     - The input load was measured at tt 27 C, and the settle row is at
       ss. The schematic bank shows 3.30 pF at ss -40 C against 2.76 pF at
       tt 27 C, 1.20 times more, so the 4.45 pF sample becomes about 5.3 pF
       and the path 1.35 kOhm.
     - low
     - ``make load`` at ss -40 C, and the budget set on the charge of the
       step (3.14 pF rising, 3.47 pF falling from the extracted table)
       together with T1.
     - Not run yet. Pending: the settle rows.

Checked and found sound by the reviewer: the strap drop of 0.466 and
0.470 mV from the stated geometry and the sheet and via values of the kit's
technology file (0.444 and 0.462 mV with the slice currents at ff 27 C), the
session arithmetic (42 s, 19.3 s and 0.263 s a point), the charge of the
step, the outline, area and fill share, the rail nets at the flipped slice
boundaries, and the 0.25 mV step of the DC check. The reviewer noted that
the left column's vss trunk faces the right column's vdd trunk across a
1.40 um gap, under the 1.60 um met5 spacing. The trunks are drawn over the
slices' met3 supply columns, inside the slice edges, and DRC of ``tflash3``
passes on every sign-off run.

Findings on the span and the bank limits
----------------------------------------

The converter in main at 78feda9 was tried on a clean clone, and the bank
builder's own limits were studied with its spec keys changed by hand. Three
faults came out (P rows), each reproduced here from the committed Monte
Carlo report or the bank report. The search, the bank limits and the outer
banks were changed for them, which changed the plan's trim bank.

That change was reviewed by one fresh reviewer, given the requirements, the
plan and the change as a note with the bank report and the transistor-level
Monte Carlo at 27 C of the bank as it then stood (170 gates, a single pure
gate in every outer candidate). The reviewer worked cases with pre-layout
ngspice decks on the kit's models and a numeric model of the code search,
about 9 core-minutes in all. Four findings came out (U rows). Their figures
were read from the reviewer's runs, apart from the extracted timings of U1,
which were run here and led to pure blocks of four gates at the outer
outputs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - The code search ranked pairs by DNL alone. Mismatch seed 30 of the
       196-gate bank at tt 27 C took codes 0 1 1 2 3 3 5 with an LSB of
       32.23 mV and |DNL| 0.416, although the full-span pair passed too
       (0 2 4 3 6 6 7, 48.44 mV, 0.453). About 100 mV of the input went
       unconverted, so the full scale depended on the sample. The same seed
       gave 24.26 mV at -40 C.
     - high
     - Pairs within the specification's DNL and INL limits rank first,
       widest LSB first, then by DNL, INL and the lower codes. Where no
       pair is within the limits the old order stands.
     - ``tests/codes.test``: a wide pair within the limits against a
       narrower, straighter one, a wide pair outside them, no pair within
       them, equal LSB, a pair exactly at the limits, in both orders where
       the search picks, and garbled limits. ``thimux montecarlo`` on the
       196-gate bank with the new search (2026-12-25, not committed as a
       report): seed 30 takes 0 2 4 3 6 6 7 at 48.44 mV, and 35.01 mV at
       -40 C. The span of every sample is printed in
       ``doc/reports/bank_mc_sky130.txt``.
   * - P2
     - With blocks of up to 12 gates the builder met nominal bounds of
       0.35 LSB only (0.321 LSB at ss -40 C) and found no bank at 0.15 LSB
       (short by 0.069 LSB), so an offset of the extracted slice or the mux
       of 0.18 LSB used up the margin to the specification's 0.5 LSB. With
       16 gates 0.15 LSB costs no more gates.
     - medium
     - ``block_gates`` 16 on every output, ``bank_dnl_lsb`` and
       ``bank_inl_lsb`` 0.15, and the mismatch phase on its own target,
       some pair of codes within 0.35 LSB in 0.975 of the draws
       (``bank_yield_dnl_lsb``), while ``dnl_limit_lsb`` stays 0.5 and
       judges the Monte Carlo.
     - ``tests/spec.test``: the new keys missing, garbled and above the
       specification's limits. ``tests/bank.test``: bounds either side of a
       design's DNL and INL, the target either side of a draw in both
       orders. ``make bank``: 218 gates, largest nominal |DNL| 0.128 LSB
       (ff 27 C), predicted yield 1.0000 against 0.35 LSB (Trim bank
       reference).
   * - P3
     - Codes 1 to 7 of output 1 and 0 to 6 of output 7 were taken at none
       of the fifteen conditions, and in the 80 samples of the Monte Carlo
       report only by seed 30's narrowed span. They held 44 of the 196
       gates and about a quarter of the mid-scale current (1477 against
       1110 uA counted from the curves at tt 27 C), and ff 27 C drew
       3873 uA, over the 3700 uA of the stretch row.
     - medium
     - Eight equal pure blocks at each outer output (``outer_gates``, 4 on
       SKY130, U1). Under mismatch the search takes the extreme one that
       keeps the pair within the limits, which widens the span. A pure
       block draws little at mid-scale (2.4 uA a gate counted at ff 27 C).
     - ``tests/bank.test``: the outer outputs start and stay as pure blocks
       of ``outer_gates``, and each of two equal outer candidates is taken
       in some draws. ``tests/spec.test``: ``outer_gates`` missing, garbled
       and above the gate limit of either outer output. Bank report: each
       of the sixteen is taken in 0.106 to 0.138 of the 2000 draws.
       ``signoff run``: idd_mid 3372 uA at ff 27 C (Converter reference,
       Supply current).
   * - U1
     - The end candidates settle too slowly. A single pure gate alone
       charges its inverter and the strap of its padded row, and at the end
       of a step to the centre of code 0 or 7 the input overdrives it by
       half an LSB. On the extracted slices at ss -40 C a single gate takes
       24.4 and 26.6 ns from an ideal step to the slice output, and 38.2
       and 39.7 ns with an input of 5.4 ns time constant, against 16.8 and
       17.7 ns, and 31.0 and 31.5 ns, for pure blocks of four gates.
     - high
     - The size of the outer blocks is the spec key ``outer_gates``, set to
       4 on SKY130, the size of the end candidates of the 196-gate bank. It
       costs 152 uA of count at ff 27 C and no area. No size meets the
       20 ns of the settle row at ss -40 C with the plan's input path
       (12 gates still take 27.6 ns), so the settling budget needs rework
       with the settle bench, which then sets ``outer_gates``.
     - Transient decks of the extracted ``tslice1`` and ``tslice7`` for
       banks with outer blocks of 1, 2, 4, 8 and 12 gates, run once here
       and not in the repository (Trim bank reference, Choice of the
       candidates). Pending: ``tflash_sky130:spec:settle``.
   * - U2
     - The eight candidates of outputs 1 and 7 are equal, so on the
       nominal benches a swapped, permuted or stuck select line of slices 1
       and 7 passes the mux_err rows, and every condition takes code 0.
       In the reviewer's numeric model of the 40-sample run of the
       single-gate bank, a reversed bit order or a select stuck at code 0
       in these two slices alone fails 7 and 12 % of samples, so the Monte
       Carlo row could still pass.
     - medium
     - The mux_err rows of slices 1 and 7 say that they hold the mux offset
       alone. The generators of the mux wiring are shared by every slice
       and checked through slices 2 to 6, and LVS holds each slice and the
       trim wiring of tflash3 to the schematic. Under mismatch the eight
       differ by 6.7 and 4.1 mV (one sigma at tt 27 C), so the calibrate
       bench's second stage, which measures the chosen code through the
       mux, can check that out lies nearest the addressed candidate.
     - The trim bench measures each chosen code through its mux and gates
       the largest miss at 2 mV at every condition (``trim_mux_err``,
       0.02 to 0.98 mV) and in every mismatch sample (``trim_mux_err_mc``,
       0.36 to 0.68 mV), and counts the outputs that do not follow their
       chosen candidate (``trim_mux_wrong`` and ``trim_mux_wrong_mc``, held
       at 0; V2). A wrong code between candidates nearer than their swings
       stays unseen there. The bit-swap fault fails dnl_trim at all fifteen
       conditions.
   * - U3
     - The reason given for the mismatch target took 0.15 LSB of DNL as
       0.15 LSB of error on each transition. A DNL step moves with two
       transitions and with the LSB, so it covers about 0.06 LSB each, some
       3 mV at tt 27 C. The widest-first search also takes pairs whose own
       DNL lies near 0.5 LSB (0.441 at 27 C and 0.495 at -40 C in the
       transistor-level runs), so an offset between the transitions that
       choose the codes and those that judge them fails some samples that
       a straighter pair would pass: 4 % at 1 mV and 9 % at 2 mV in the
       reviewer's model.
     - low
     - The reason is corrected in the Trim bank reference. The ranking
       stays, because keeping the span is its purpose. The calibrate bench
       measures the chosen codes through the muxes. It does not repeat the
       search on those values, since no sample needs it.
     - ``make bank-mc`` counts the samples in which some pair meets
       0.35 LSB apart from the pair taken. The trim bench passes 40 of 40
       samples (largest 0.436 LSB) and dnl_trim at all fifteen
       conditions.
   * - U4
     - The supply current is printed at 27 C only. A schematic bank of
       170 gates drew 5355 uA at ff 125 C in the reviewer's deck, above the
       3700 uA of the stretch row.
     - low
     - None here. The specification states the row at 27 C, and the
       converter at 125 C is listed with the crossings, with the strap drop
       there (T5).
     - Not run here. Pending: ``thimux:crossings``.

Checked and found sound by the reviewer, in pre-layout decks and a numeric
model of the code search that are not in the repository and were not rerun
here: the bank report's transitions at tt 27 C within 0.01 mV and the LSB at
ss -40 C within 0.04 mV, the bit-swap fault (output 6 takes code 6 at every
condition and in every sample, and reversed it becomes code 3, which moves
T6 down by 103 mV at tt 27 C), the 0.15 LSB bound against the offsets of
the extracted slices and the mux, the mismatch criterion as a conservative
predictor of the 40-sample row, the LSB floor at ss -40 C and the Wilson
interval.

Findings on the calibration
---------------------------

The trim bench changed the plan's calibration in two ways: it cuts the
slices out of the flat extracted tflash3, and it ramps the input in a slow
transient in place of a DC sweep (Calibration reference, Method). The change
was reviewed by one fresh reviewer given the requirements, the plan and that
method, with the runs of the bench under ``build/`` to work from. The
reviewer ran decks of the carved slices under sign-off's ngspice init and
scripts of the bench's own procedures, which are not in the repository and
were not rerun here, apart from the cases named below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - Nothing checked the direction of a crossing. A kit inverter put
       between slice 4's mux and ``therm[3]`` of the extracted tflash3 left
       every figure of the trim bench at tt 27 C unchanged (out falling
       from 1.8 V to 0 V as vin rose, read as a transition at 806.110 mV).
       A candidate without its inverter would have read at its block's
       crossing, and the slice benches and the DC check had no such check
       either.
     - medium
     - Every net must cross vdd/2 once and in its own sense: the inverter
       outputs and out rising, the block outputs falling. The trim bench,
       the slice benches and both parts of the DC check fail otherwise.
     - ``tests/calibrate.test``: calibrate-locate-against and
       calibrate-locate-twice. ``tests/calibrate_cli.test``,
       calibrate-cli-inverted (out of slice 4 falling). ``tests/transitions.test``:
       transitions-rising and transitions-cli-inverted.
       ``tests/converter.test``: converter-compare-falling and
       converter-therm-compare-falling.
   * - V2
     - The mux_err rows cannot see a wrong code whose candidate lies within
       2 mV of the chosen one. In mismatch sample 1 at tt 27 C, code 2 of
       output 7 put out 0.795 mV from the chosen candidate 0. Over the 40
       samples 22 of 280 wrong codes of slice 1 and 24 of 280 of slice 7
       land within 2 mV. The row's note claimed that a wrong code shows
       there. DNL is measured on out, so it holds the effect, but the codes
       handed over can be wrong with no row failing.
     - low
     - Stage 2 records the eight candidates with out, and out must follow
       the chosen one: no sample may show the candidate at one rail while
       out lies at the other. The count of outputs that fail this is
       ``mux_wrong``, held at 0 at every condition and in every sample
       (rows ``trim_mux_wrong`` and ``trim_mux_wrong_mc``), and
       ``calibrate.txt`` lists the candidates that each out follows. The
       note of ``trim_mux_err_mc`` is corrected. Candidates nearer than
       their swings stay indistinguishable.
     - ``tests/calibrate.test``, calibrate-followed (a candidate 1 mV
       early is not followed, an equal one is, in both orders).
       ``tests/calibrate_cli.test``, calibrate-cli-wrong-code (muxes that
       take every code reversed: four outputs counted). Sample 1 rerun
       here: out of output 7 follows codes 0 and 2, 0.5 mV apart.

Checked and found sound by the reviewer, in runs not in the repository: the
ramp against DC sweeps in 0.02 mV steps of the carved slices with the
bench's own decks and seeds at ss -40 C, tt 27 C, ff 125 C and tt sample 1
(224 candidates within 13.0 uV at the inverter output and 16.4 uV at the
block output), out at the chosen codes against DC in 0.005 mV steps (within
22.5 uV), a move of 115 mV between two ranges of one ramp (samples of the
move and of the first lead-in step dropped), the repetition of each slice's
mismatch draw in a separate DC deck (56 transitions within 8 uV), the
carving (every one of the 2,304 devices placed once, 5,561 of 5,564
capacitors kept, the three between vin and the rails dropped), the DNL
arithmetic of sample 1 by hand, the bit-swap fault at all fifteen
conditions, the session time and the peak memory of 1.68 GB, and a run at
ss -40 C and 1.62 V (LSB 24.5 mV, DNL 0.165 LSB). The reviewer noted that
the code search takes pairs up to the specification's 0.5 LSB, and stage 2
moved the DNL of the chosen pair by at most 0.0068 LSB over the 55 runs, so
a pair chosen in the last 0.007 LSB below the limit could fail in stage 2.
No run came near it (largest chosen DNL 0.433 LSB). Not looked at: SG13G2,
an RC netlist, the settle bench and how sign-off counts a sample whose run
fails.

Findings on the converter as built
----------------------------------

The converter in main at an earlier commit was tried as a new user would, on a
clean clone whose CI passed, by a reviewer who reproduced the slice bench at
ss, the supply current at five corners, the strap drop by hand, the largest
load sample and a mismatch seed. Besides the findings on the bank, it found
the faults below. Each was acted on here, and W7, found while W2 was
mended, is still open. Each figure below comes from the runs named in the
Converter reference.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - The idd bench passed a supply count between 0.5 and 2 times the
       simulated current, but the count reads 0.80 of it, so a bench that
       reads half the current passed at 1.6, and the Converter reference
       claimed that a factor of 2 stopped sign-off.
     - medium
     - The band is centred on the ratio that the networks deck explains:
       0.80 / 1.6 to 0.80 x 1.6 (0.50 to 1.28).
     - ``tests/converter.test``: converter-ratio-bounds, converter-ratio-double
       and converter-ratio-half (the true ratio times and over 2, both
       refused), converter-ratio-past-high and converter-ratio-past-low.
       The ratio over the fifteen conditions of the sign-off run of 22:09,
       0.78 to 0.89, is given in the Converter reference (Supply current).
   * - W2
     - At ff 125 C the converter draws well over the 4 mA that the straps
       were sized for (6.50 mA in the review; the bank in main draws 5.61 mA
       on the capacitance-only extraction and 5.27 mA on the resistance
       extraction), and by the hand method the straps then drop more than
       the 1 mV of R8. The capacitance-only extraction could not show a drop,
       so the DC check's agreement held by construction.
     - high
     - tflash3 is extracted with wire resistance in sign-off. The idd bench
       reads the drop at the candidate inverters at 27 C and 125 C and runs
       without the timed DC points. The trunks take the whole
       width of a column, a met4 plate under each trunk reaches the parts
       of the columns under the other net's bus, and the buses are 32 um
       high. The slices' share is taken
       out by simulating each slice alone from its own resistance extraction
       (``make straps``). The DC check ramps the input and runs on the
       resistance extraction.
     - Rows idd_mid_hot, vdd_drop, vss_drop, vdd_drop_hot, vss_drop_hot,
       supply_drop and supply_drop_hot (1.110 mV at ff 125 C before the
       junction arrays of R21 in the fourth review, 0.810 mV after them;
       0.30 mV at most at -40 C in the one run there). ``make straps`` (``doc/reports/straps_sky130.txt``) and ``make
       dccheck`` at tt 27 C and ff 125 C (Converter reference).
       ``tests/converter.test``: converter-drops-*, converter-check-deck,
       converter-split-ramps. ``tests/layout.test``: layout-tflash3-supply,
       layout-tflash3-trunks, layout-tflash3-plate-spacing.
       ``tests/calibrate.test``: calibrate-carve-rc-full. The hand
       calculation of the straps is X2 of the fourth review.
   * - W3
     - At ss -40 C two candidates of output 6 lay 2.43 mV apart, so a code
       that reached the wrong one read just over the 2 mV of the mux row.
       On the bank in main the two lie 31.66 mV apart and the closest pair of
       that slice 9.37 mV, but nothing checked which candidate out follows.
     - medium
     - The slice bench names the candidate nearest to out at every code
       and fails when it is not the addressed one, unless the two lie
       within 2 mV of each other, which it reports (``mux_close``).
     - ``tests/transitions.test``: transitions-nearest-own,
       transitions-nearest-below, transitions-nearest-above,
       transitions-nearest-close, transitions-nearest-order,
       transitions-nearest-limit, transitions-nearest-garbled,
       transitions-cli-wrong-code. ``signoff sim`` of slice6 at ss -40 C
       and slice1 at tt (Slice of one output reference).
   * - W4
     - The run-budget figures of the Converter reference were not
       reproduced on an idle machine (an operating point of tflash3 in
       3.19 s against 8.6 to 12.1 s, the whole CI in 9 min 35 s against
       21 min 40 s).
     - low
     - Every figure is timed again with ``/usr/bin/time`` with the load of
       the machine stated, and the trim session is also given as a ratio
       to the slice benches of the same run.
     - Converter reference (Run budget) and Calibration reference (Run
       budget).
   * - W5
     - The spec reference listed ``step_lsb``, which the reader refuses, and
       left out ten keys that it takes.
     - low
     - The table was brought in line with the reader before this review
       was acted on; a test now holds the two together.
     - ``tests/spec.test``: spec-manual-keys, spec-manual-keys-extra,
       spec-manual-keys-missing, spec-manual-rules.
   * - W6
     - A stage's file given where another stage's is expected stopped with
       a raw Tcl error that named neither the file nor what it should hold.
     - low
     - Every stage file carries its kind and kit, and every command checks
       both first and names the file and the kind it expected.
     - ``tests/stage.test`` (each reader with every other stage's file, a
       file of the other kit, one with no kind and a garbled one).
   * - W7
     - Found while mending W2. The resistance extraction moves the
       converter's transitions away from those of the slices with ideal
       wiring that the slice benches and the trim bench simulate. At
       tt 27 C the pure blocks move by about 0.1 mV and the mixed
       compositions by up to 1 mV, five candidates and the trimmed outputs
       5 and 6 by more; at ff 125 C the trimmed outputs 2 and 3 move by 1.0
       and 0.8 mV and outputs 4 to 6 by about 4 to 5 mV, 0.05 LSB there.
       The supply drop explains only a small part of it, and the cause
       inside the extraction (wire or diffusion resistance) was not
       separated.
     - high
     - Mended with X1 of the fourth review: the trim bench and the slice
       benches cut their slices with their resistors, and the DC check
       compares the whole converter with them on the same wiring.
     - ``make dccheck`` at tt 27 C and ff 125 C
       (``doc/reports/dccheck_sky130.txt``): within 0.077 mV at tt 27 C
       and 0.275 mV at ff 125 C, against 0.5 mV. X1 below.
   * - R14
     - The plan's bank conditions named only DNL, so a bank with steps of
       +0.3, +0.3, -0.3 and -0.3 LSB would pass with an INL of 0.6 LSB.
     - low
     - The plan names both limits; the builder already held INL.
     - ``tests/bank.test``: bank-inl-refused (that bank is refused),
       bank-inl-kept (the same shape bent to an INL of 0.4 LSB holds) and
       bank-inl-rows.

Findings of the fourth review
-----------------------------

The converter in main at 97921e2 was tried on a clean clone whose CI passed
(12 min 33 s and 54.3 core-minutes on an idle 8-core machine), as a new user
would. The reviewer separated the wiring effect of W7 on slice 5 by shorting
one class of resistors at a time, reworked the strap hand calculation, and
scored the unit suite with 20 mutants (16 killed, a score and not a gate).
The plan was changed for R17, R19 and R21 (Design review of the Thimux plan,
Review of the settling budget and the trim wiring). Every figure below was
made on the layout and runs named in the Calibration, Converter and Slice of
one output references.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - X1, R17
     - The trim bench and the slice benches joined the pieces of each net
       and dropped its resistors, so their figures were those of ideal
       wiring. On slice 5 at ff 125 C, code 6, the resistance view put out
       5.1 mV above the joined view, three quarters of it source resistance
       through contacts, local interconnect and diffusion and a quarter the
       crowbar current of the joined block outputs through their wiring.
     - high
     - Both benches cut their slices from the resistance extraction of
       tflash3 with the resistors kept, in a reduced view (rail resistors
       under 2 Ohm merged into the ports, nets without DC current joined,
       capacitors dropped, the rail mesh shared out by nearness and by each
       device's path to its port, dead branches pruned, parallel resistors
       combined). The slice benches are command benches of tflash3. The
       trim rows, the 40 samples and the bit-swap fault were rerun on it.
     - ``make reduction``: the slice bench of slice 5 at ff 125 C on the
       reduced and the full view, within 0.136 mV of each other (limit
       0.2 mV, ``doc/reports/reduction_sky130.txt``). Sign-off of
       2026-12-26 04:38: dnl_trim 0.193 LSB at most, inl_trim 0.115 LSB,
       lsb 28.55 mV, predict 16.45 mV, mc_trim_yield 1.0 with the largest
       DNL 0.346 LSB, bit-swap fault caught at all fifteen conditions with
       2.02 to 3.13 LSB. ``tests/calibrate.test``: calibrate-carve-rc-full,
       calibrate-carve-rc-reduced, calibrate-carve-reduced-slice,
       calibrate-carve-full-slice, calibrate-carve-merge-order,
       calibrate-carve-path, calibrate-carve-path-full, calibrate-combine,
       calibrate-carve-ohms-*. ``tests/transitions.test``:
       transitions-cli-tflash3, transitions-cli-view,
       transitions-view-difference*.
   * - R19
     - The calibrate line of the run budget (30 core-minutes) was measured
       on joined slices, and slices with their resistors cost about three
       times as much.
     - high
     - The first resistance session was timed with and without KLU. On an
       idle core the two solvers give the same figures and times within
       7 %, and the ramps of the trim bench run with KLU. The idd bench
       and the DC check solve the whole resistance extraction with KLU,
       45 times faster. The slice benches' DC sweeps keep the default
       solver, under which they converge in a sixth of the iterations.
     - One session at tt 27 C on one idle core: 18.1 to 19.6 s with KLU
       and 19.3 to 20.0 s without, against 14.8 s on joined slices; in the
       CI run of 2026-12-26 04:51 the 55 sessions took 17.1 core-minutes
       and with the bit-swap fault's 15 about 22, within the 30 of the
       line (Calibration reference and Converter reference, Run budget).
       ``tests/calibrate.test``: calibrate-deck-klu. ``tests/converter.test``:
       converter-decks-klu.
   * - R21
     - On the capacitance-only view the DC check of the whole converter
       differed from the slices by construction, and the straps had been
       sized at one condition.
     - medium
     - The DC check runs the resistance extraction with KLU against slices
       cut with their wiring. The via3 arrays of the converter's supply lie
       at each junction of a strap with its column, and the slices' via
       stacks lie every 0.51 um, which brings supply_drop_hot to 0.810 mV.
     - ``make dccheck`` (``doc/reports/dccheck_sky130.txt``): the 56
       candidates at tt 27 C within 0.067 mV of the slice benches, the
       trimmed outputs within 0.077 mV at tt 27 C and 0.275 mV at
       ff 125 C (limit 0.5 mV). Rows supply_drop and supply_drop_hot in
       sign-off. ``tests/layout.test``: layout-tflash3-junctions,
       layout-tslice-stitches.
   * - X2
     - The strap hand calculation treated the bus as a sheet that carried
       slices 5 to 7 alone and gave 0.207 mV against 0.420 mV simulated at
       slice 5, a factor of 2.
     - medium
     - The hand calculation lets the whole current spread from the port
       and crowd into the via3 arrays, and a resistor mesh of the drawn
       shapes (``doc/reports/straps_mesh.py``) is the second simulation.
       On the layout of 97921e2 they gave 0.323 and 0.324 mV against the
       extraction's 0.420 mV, which was shown to lump each via3 array into
       one node. That finding led to the junction arrays of R21. On the
       present layout the hand calculation gives 0.350 mV, the mesh
       0.355 mV and ``make straps`` 0.289 mV, 21 % apart, the extraction
       low at the port. The vss path was not worked by hand, and there the
       mesh reads up to 0.2 mV more than the extraction, which is not
       traced.
     - ``tests/straps.test``. Slice of one output reference, Converter
       supply.
   * - X3
     - Dropping the abs of the trim bench's mux error passed every test,
       because the only case put out 0.3 mV after its candidate, where in
       sign-off most outputs switch before theirs.
     - low
     - A case with out 0.3 mV before its candidate.
     - ``tests/calibrate_cli.test``: calibrate-cli-early.
   * - X4
     - The supply drop row added the two rail drops inside cmd_idd, and a
       max in place of the sum passed every test.
     - low
     - The sum is its own proc (``thimux::converter::supply_drop``).
     - ``tests/converter.test``: converter-supply-drop-vdd-larger,
       converter-supply-drop-vss-larger, converter-supply-drop-missing,
       converter-supply-drop-garbled.
   * - X5
     - ``thimux bank`` given curves of the right kind and kit without their
       conditions stopped with a raw Tcl error naming no file.
     - low
     - Every reader of curves refuses such a file and names it.
     - ``tests/stage.test``: stage-*-curves-no-conditions.
   * - M1
     - No test printed the output column of the heuristic table, so an
       output numbered from 0 passed.
     - low
     - A test of the printed table.
     - ``tests/model.test``: heuristic-format-outputs,
       heuristic-format-no-form.
   * - M2
     - The bank's yield check at exactly bank_yield was not tested, so <
       and <= both passed.
     - low
     - The check is one proc (``thimux::bank::yield_short``); a low end
       equal to the limit meets it.
     - ``tests/bank.test``: bank-yield-short-limit,
       bank-yield-short-draws, bank-yield-short-garbled,
       bank-yield-short-no-draws.
   * - M3
     - ``thimux::bank::montecarlo`` was called by no test, so a loop that
       dropped the last seed passed.
     - low
     - A test with the simulator stubbed.
     - ``tests/bank.test``: bank-montecarlo-seeds,
       bank-montecarlo-short-data.
   * - M4
     - The rail levels of ``followed`` were tested only at 0, 0.05, 1.75
       and 1.8 V, so 0.1 / vdd passed for 0.1 * vdd.
     - low
     - Cases at 0.10, 0.17 and 0.19 V and their mirror images at vdd 1.8 V,
       and one at vdd 1.2 V.
     - ``tests/calibrate.test``: calibrate-followed-low-rail,
       calibrate-followed-high-rail, calibrate-followed-out-rails,
       calibrate-followed-missing.

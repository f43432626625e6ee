# Thimux

Thimux sizes, lays out and trims threshold-gate flash converters built from a kit's standard cells. Each output of the thermometer code is a threshold block: NAND4 and NOR4 cells with all inputs tied to the analog input and their outputs joined, followed by an inverter. The ratio of NAND4 to NOR4 cells sets where the block switches. Because that point moves with process, temperature and mismatch, every output gets eight candidate blocks and a 3-bit trim code that selects one of them through an 8:1 mux of kit cells. The converter follows Novel Threshold-Based Standard-Cell Flash ADC (sections 2 and 3), and the target block is a 3-bit converter with a 4:1 analog input mux on SKY130 and SG13G2.

What is built today:

- the threshold model on both kits: square-law fits of the cells' devices and stacks at every corner and temperature, the paper's equation (4) and its mixed-block form, the paper's NAND-count heuristic, and the model checked against DC sweeps of every block of up to 12 gates (`doc/model.rst`);
- the SKY130 trim bank: eight candidate blocks for each of the seven outputs, chosen on current-balance curves at fifteen conditions and on the measured per-gate mismatch, with the code search of the calibration, which takes the widest span within the specification's limits (`doc/bank.rst`);
- the netlists of every candidate block (`tblk_aAbB`, A NAND4 and B NOR4 cells), the trim mux (`tmux8`), the seven slices (`tslice1` to `tslice7`) and `tflash3`;
- the SKY130 layout of every cell of the bank, the seven slices and tflash3 included, through DRC, LVS and extraction in sign-off (`doc/slice.rst`);
- a sign-off bench for every slice that measures its eight candidate transitions and each trim code through its mux (`thimux transitions`), and benches of the whole extracted converter for its supply current, input load and DC transitions (`doc/converter.rst`);
- the trim bench (`thimux calibrate`): the extracted tflash3 cut into its slices with their wiring, every candidate's transition, the code search, and each chosen code measured through its mux, at the fifteen conditions and on 40 mismatch samples, with the bit-swap fault of the code writer (`doc/calibrate.rst`). The slice benches cut their slice the same way.

The input mux and the SG13G2 cells are listed in `signoff/pending`.

## Commands

On a fresh machine of the project's kind, these two commands do all the set-up and the work:

| command | does |
|---|---|
| `make` | for each kit, runs the short prediction sweep and `signoff run signoff/tflash_KIT.toml`; SKY130 first builds its curves, mismatch spread, bank, netlists, layout and the device fits at every condition (which the trim bench reads) from `specs/tflash3_sky130.spec` |
| `make test` | runs the tcltest suites in `tests/` |

`make kit KIT=sg13g2` does the same for one kit. `JOBS` sets the number of ngspice runs at once (default: the number of cores).

`.ci/run` runs both, then prints `signoff/pending`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS and extraction of every listed cell, the benches on the extracted netlists, and the planted faults |
| `tclsh` 8.6 with tcllib | Thimux itself and its tests |
| `ngspice` | current-balance curves, block sweeps and the benches |
| `magic` | layout, run on the Magic Tcl that Thimux writes, and GDS |
| `PDK_ROOT` | the kits (`sky130A`, `ihp-sg13g2`) |

## Flow

Each stage reads a dict and writes one folder of `build/`:

| target | command | output |
|---|---|---|
| curves | `thimux curves SPEC -out DIR [-conditions all\|short\|typical]` | Inand and Inor of a tied NAND4 and NOR4 at every condition |
| mismatch | `thimux mismatch SPEC -out DIR` | per-gate spread of both currents at tt 27 C from 40 seeds, checked against DC sweeps of sampled blocks |
| bank | `thimux bank SPEC -curves FILE -mismatch FILE -out DIR` | the eight candidates of every output and the bank report |
| netlist | `thimux netlist SPEC -bank FILE -out DIR` | SPICE of every `tblk`, `tmux8`, `tsliceN` and `tflash3` |
| layout | `thimux layout SPEC -bank FILE -magic DIR -gds DIR` | Magic scripts and GDS of every cell of the bank, tflash3 included, and the outline and fill share of tflash3 |
| cells | `thimux cells SPEC -bank FILE -config FILE` | fails when the sign-off configuration does not list exactly the cells of the bank |
| transitions | `thimux transitions SPEC -bank FILE -curves FILE -slice N [-margin_mv MV] [-view reduced\|full]` | run by `signoff` as the command bench of slice N, cut with its wiring from the extracted tflash3: its candidate transitions over windows predicted from the curves, and out at each trim code |
| calibrate | `thimux calibrate SPEC -bank FILE -curves FILE -fits FILE` | run by `signoff` as the trim bench on the extracted tflash3: both stages of the calibration slice by slice, the code search between them, and the linearity, prediction error and mux error of the trimmed converter |
| idd | `thimux idd SPEC -bank FILE -curves FILE` | run by `signoff` on the extracted tflash3 (wire resistance included): supply current at the centre of code 4, its count from the curves, the drop of both rails at the candidate inverters, and the run's time and memory |
| load | `thimux load SPEC -bank FILE -curves FILE` | run by `make load`: input capacitance of the extracted tflash3 over the span against a count of gates |
| dccheck | `thimux dccheck SPEC -bank FILE -values FILE` | run by `make dccheck`: the 56 candidate transitions of the whole extracted tflash3 against the slice benches of the last sign-off run (at 27 C), and its seven outputs at the trim bench's codes against that bench, on slow ramps of the input |
| fit | `thimux fit SPEC -out DIR [-conditions all\|short\|typical]` | k and vt of the single devices and stacks, the fit window and every composition's current-balance point, per condition |
| heuristic | `thimux heuristic SPEC -fits FILE` | the paper's heuristic at tt 27 C, squared errors before and after |
| predict | `thimux predict SPEC -fits FILE -out DIR [-max_mv 20]` | the model against DC sweeps of every block, with the error per block and condition |

Every dict that a stage writes begins with its kind (`curves`, `mismatch`, `bank`, `fits`, `compare`, `heuristic` or `predict`) and its kit. A command checks both before it reads anything else, and it refuses a file of another kind or kit with a message that names the file, what it holds and what the option takes. A file written before kinds were kept holds none and must be rebuilt.

`make predict-short` runs fit, heuristic and predict at tt 27 C, ss -40 C and ff 125 C and fails when a block misses the 20 mV of the predict row. `make predict-check` does the same at tt 27 C alone and is the command of the `pmos_sign_flip` fault. `make predict-report` runs every condition (about half an hour of ngspice on SKY130) and writes `doc/reports/predict_KIT.txt`, which is committed. `make bank-mc` runs the whole bank under mismatch at 27 C and -40 C, 40 seeds each (`thimux montecarlo`, about 57 core-minutes at 27 C and 49 at -40 C on the SKY130 bank, outside CI), and writes `doc/reports/bank_mc_KIT.txt`. `make load` runs the input-load bench of the whole extracted tflash3 at tt 27 C and writes `doc/reports/load_KIT.txt`. `make dccheck` runs the DC check at tt 27 C and ff 125 C at once (about 3 minutes of wall time and 4.5 core-minutes for the SKY130 bank, outside CI), reads the slice and trim benches of the last `signoff run`, and writes `doc/reports/dccheck_KIT.txt` even when the check fails. `make straps` simulates each slice alone from a resistance extraction of its own at every condition of the idd bench of the last `signoff run` and writes the drop across the converter's straps to `doc/reports/straps_KIT.txt` (about a minute on 8 cores). `make reduction` runs the slice bench of slice 5 at ff 125 C of the last `signoff run` on the reduced and the full view of the slice and writes `doc/reports/reduction_KIT.txt` (a few minutes of one core). `make bank-report`, `make slice-report` and `make trim-report` write `doc/reports/bank_KIT.txt`, `doc/reports/slice_KIT.txt` and `doc/reports/trim_KIT.txt` from the last build and sign-off run. `thimux compare SPEC -curves FILE -out DIR` sweeps one block against the curves, which shows the instance counts rather than the method. The reference manual is in `doc/`.

## Repository

| folder | contents |
|---|---|
| `thimux/` | the Tcl package and its command |
| `specs/` | one spec file per converter and kit, a Tcl dict read without evaluation |
| `signoff/` | the configuration, the copied limits files and the pending list |
| `doc/` | reference manual, design review table and reports (`doc/reports`, with the script that writes them) |
| `tests/` | tcltest suites, `tests/cases` (inputs written here), `tests/faults` (patches of the planted faults) |

`make lock` copies the locked limits from the project's shared lock folder. GDS, netlists and extraction stay in `build/` and are not committed.

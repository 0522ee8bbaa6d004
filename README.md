# BUKA

BUKA is a 256-bit (16 words by 16 bits) single-port 6T SRAM hard macro for the IHP SG13G2
process, made for a wearable ECG patch. It keeps beat templates through sleep with its array
held at a retention voltage by a diode clamp, and once awake it reads at 50 MHz with a clock to
output time well inside 5 ns. Every block is a hand-written ngspice subcircuit on the kit's
`sg13_lv` devices, one column is drawn and read after extraction, and a SystemVerilog
sequencer drives its sleep and wake sequence.

```
            A[3:0] CE WE D[15:0] CLK                  SLEEP  ISO   (from buka_sequencer)
                 |    |     |     |                      |     |
          +------v----v-----v-----v----+         +-------v-----v------+
          | control                    |         | power_switch       |
          | clock gate on ISO, input   |         | periphery header   |--- VDDP
          | registers, WLEN, WEN, SAE, |         | array switch       |--- VDDA
          | PRE_N                      |         | retention clamp    |
          +---+-------------+----------+         +--------------------+
              | RA, WLEN    | PRE_N WEN SAE DQ
     +--------v-----+  +----v-------------------------------------------+
     | row_decoder  |  | column x16                                     |
     | 2x 2-to-4    |  |   16 bitcells on BL/BLB (VDDA)                 |
     | predecoders, |WL|   precharge and equalize                       |
     | 16 NAND2 and |=>|   write_driver                                 |
     | WL drivers,  |  |   sense_amp: isolation, latch, output latch,   |--> Q[15:0]
     | ISO pulldown |  |   Q = NOR(latch, ISO)                          |
     +--------------+  +------------------------------------------------+
```

## Results

The column is drawn (`scripts/column_layout.py`, `doc/column.rst`), and every whole-macro bench
simulates its extracted netlist (capacitance only) in all 16 columns, with the decoder, control,
power switch and sequencer as schematics. The cell margins and the sense-amplifier offset come
from the schematics of the bitcell and the sense amplifier. The Source column says which.

Each figure is the worst over the corners (and samples) that its row runs, from the CI run
(`.ci/run`) of commit 45332ae on a clean clone with an empty HOME. That run ended
`SIGNOFF OPEN` on `signoff/buka.toml` with every row met as signoff judged it, although the
active current is over its limit at a finer step, and two planted faults listed as misses, and
`SIGNOFF PASS` on `signoff/column.toml`, in 43.9 minutes and 318 CPU-minutes on 8
cores (`doc/verification.rst`, CPU ledger); the later CI runs, to that of 5f1e8b7, gave the
same figures, at the CPU costs that the ledger gives. The earlier CI runs of 4e82307 and
f00d96c gave the same figures, but where the text says otherwise. On `signoff/column.toml`
the column passed DRC, LVS and extraction, and its read figure (3.07 ns) is within the 5 ns of
its row.
That configuration's read bench lists the drawn column alone and brings the schematics of the
decoder, control and power switch itself, so signoff judges the row on the extracted column.
In `signoff/buka.toml` the decoder, control and power switch are listed cells that are not
drawn, so signoff labels every whole-macro figure "schematic", although every column in them
is the extracted one. The rows that were built before give the same figures as in the CI run
of c26d3ef, the first with the extracted column.

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Checkerboard, write, 500 ns sleep, wake, read (`function`, `function_typical`) | 0 bits | 0 bits | every corner | extracted column |
| Inverse checkerboard (`function_inverse`, `function_inverse_typical`) | 0 bits | 0 bits | every corner | extracted column |
| Address pattern (project row) | 0 bits | 0 bits | every corner | extracted column |
| Read access, CLK to Q, 1.08 V (and `column:read_access`) | at most 5 ns (stretch 3 ns) | 3.07 ns | ss_cold, 70 C | extracted column |
| Read SNM, mean less 3 sigma, 1.08 V | at least 50 mV (project row 90 mV) | 113.1 mV | ff_hot | schematic |
| Hold SNM at retention, mean less 3 sigma | at least 80 mV | 183.0 mV | fs_hot | schematic |
| Write margin, mean less 3 sigma, 1.08 V | at least 250 mV (project row 300 mV) | 333.4 mV | ss_cold | schematic |
| Sleep current | at most 200 nA (project row 180 nA, stretch 80 nA) | 164.9 nA | ff_hot | extracted column |
| Sleep current, 10 samples at ff_hot (project row) | at most 200 nA each | 178.5 nA | ff_hot, sample 4 | extracted column |
| Wake-up, release to first correct read | at most 100 ns | 81.9 ns | ss_cold | extracted column |
| Active current, alternating read and write, 50 MHz | at most 150 uA | 151.2 uA at a 500 ps step, over the limit (147.8 uA at 1 ns) | tt | extracted column |
| Forced power-up, highest word line (project row) | at most 100 mV | 3.34 mV | ff_hot | extracted column |
| Forced power-up, cells flipped (project row) | 0 cells | 0 | every corner | extracted column |
| Sense-amplifier offset sigma (project row) | at most 12 mV | 9.00 mV | ff_hot | schematic |
| Sense-amplifier offset, mean plus and less 3 sigma (project rows) | within 60 mV | +27.5 and -26.7 mV | sf_cold, ff_hot | schematic |
| Sense-node gap at the decision (project row) | at least 50% of VDDP | 99.995% | ff_hot | schematic |
| Word line to tail, mean less 3 sigma (project row) | at least 0.12 ns | 0.275 ns | ff_hot | extracted column |
| Weak-cell split at the tail's turn-on, mean less 3 sigma (project row) | at least 120 mV | 176.3 mV | sf_cold | extracted column |
| Whole-macro read, 8 samples at ss_cold (project row) | 0 bits each | 0 bits in each, access 2.83 to 3.13 ns | ss_cold | extracted column |
| Sequencer netlist on transistors (project row) | 0 checks | 0 | every corner | schematic |
| Model access time against the transistor read (`model_agreement`) | at most 15% | 3.0% (3.3% in the CI run of 4e82307, at a 1 ns step) | ss_cold | model against extracted column |
| Sequencer bench and reset test in Icarus (`sequencer_bench`, `sequencer_reset`) | 0 failures, 0 unknown outputs | 0 and 0 | | RTL |
| Sleep release to READY at 50 MHz (`sequencer_ready`) | at most 80 ns | 59.5 ns | release 0.5 ns before an edge | RTL |
| Sequencer in the stock OpenROAD flow, route violations | 0 | 0 | | routed sequencer |
| Sequencer setup and hold slack, 5% derate | at least 0 ns | 10.96 and 0.41 ns slow, 11.47 and 0.14 ns fast | hold, fast | routed sequencer |
| Column DRC (kit's KLayout decks), LVS and extraction | 0 errors, match | 0 errors, match | | drawn column |
| Our own LU.b and wide-metal spacing counts (`make rule-check`) | 0 | 0 on every rule | | drawn column |

The drawn column made the read slower than the schematic with its estimated loads (2.73 to 3.07
ns at ss_cold, 2.16 to 2.40 ns at tt, CI runs of d53eaf6 and c26d3ef) and raised the active
current from 135.6 to 147.8 uA, because the sense amplifier's local clock runs about 25 um of
wire (`doc/failures.rst`). The weak-cell split and the word line to tail margin grew, because
the tail now fires later. The read bench also prints the sag of VDDP at a read
(`vddp_droop_mv`): 46 to 49 mV at ss_cold and up to 65.1 mV at ff_hot, 70 C, against the plan's
50 mV (CI run of 4e82307, extracted column, listed in `signoff/pending`; 64.9 mV in that of
45332ae). In the CI run of 45332ae one of the eight read samples at ss_cold finished on its
third set of solver options (`maxord=1`) and one on its second (`reltol=3e-4`), which give a
shorter access (2.83 and 2.91 ns) than the first set (3.05 to 3.13 ns, `doc/verification.rst`).
The active current's 151.2 uA is not judged by signoff: it is the `active` deck of the CI run of
5f1e8b7 at tt, run alone at a 500 ps largest step with the extracted column
(`doc/verification.rst`). The bench judges the row at its 1 ns step, which undersamples the
current's spikes, and the miss stands in `signoff/pending`.

The sleep current misses its stretch row, as the review of the plan predicted for this array.
The datasheet, `doc/datasheet.rst`, gives every row at every corner with its source, the read
and wake waveforms, the butterflies, the model's bit-failure curve against the retention
voltage and the area. `make plots` makes its waveform and butterfly plots, `make model` its
bit-failure plot, and `make doc/column_layout.png` the picture of the drawn column.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`
with their figures or reasons. The crossing runs (`make crossings`) and the CPU ledger are in
`doc/verification.rst`, and the review of the first cut in `doc/design_review.rst`.

## Getting started

The project needs ngspice 45, Yosys with `read_slang`, Icarus Verilog, OpenROAD with the
OpenROAD flow scripts in `$FLOW_HOME`, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`, and
the installed sign-off command `signoff`, which judges every figure against the
specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line
of `SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make main     # builds the netlists and runs the checkerboard at tt, printing its errors
.ci/run       # the test command: pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs make, Python and Icarus Verilog with apt where they are missing, checks for
ngspice, Yosys, OpenROAD and `signoff`, and calls `make check`, which installs the Python
packages (numpy, scipy, pytest, matplotlib, klayout) into `build/venv`. It prints
`signoff/pending` and exits non-zero on `SIGNOFF FAIL` or `SIGNOFF ERROR`. `make check` draws
the column (`make layout`, written to `build/layout/column.gds`), runs pytest and our own rule
check (`make rule-check`), and then `signoff run` on every configuration. Single benches run as
`make BENCH CORNER=ss_cold`, which calls `signoff sim signoff/buka.toml BENCH --corner ss_cold`.

## Layout of the repository

| Path | Contents |
|---|---|
| `netlist/` | One subcircuit a file. `row_decoder.spice` is typed out by `scripts/row_decoder.py` and `buka_sequencer.spice` by `scripts/sequencer_spice.py` from the Yosys netlist |
| `rtl/buka_sequencer.sv` | Sleep and wake sequencer |
| `bench/` | ngspice decks and command benches. The whole-macro benches share `host.py`; the `.nodeset` files, one for each starting state, are typed out by `scripts/make_nodesets.py` from runs at tt |
| `buka/snm.py` | SNM from a 45-degree rotated butterfly |
| `buka/model.py` | Access time and bit-failure model, on parameters from `bench/model.py` |
| `flow/sequencer/` | ORFS configuration, SDC and timing script of the sequencer, run by `scripts/sequencer_flow.sh` |
| `scripts/column_layout.py` | Draws the column with `klayout.db`, and its picture |
| `scripts/rule_check.py` | Our own measure of LU.b and the wide-metal spacing rules on a GDS |
| `scripts/plot_datasheet.py`, `scripts/plot_bitfail.py`, `scripts/datasheet_table.py` | The datasheet's plots and its generated tables |
| `tests/` | pytest tests with their inputs in `tests/cases/`, the sequencer's Icarus bench `sequencer_tb.sv`, and planted faults in `tests/faults/` |
| `signoff/` | Configurations (`buka.toml` for the macro, `column.toml` for the drawn column), the locked limits and the pending list |
| `doc/` | Datasheet, design review, the drawn column, verification notes with the CPU ledger, and design failures |

The sequencer runs in the transistor benches as its Yosys netlist of `sg13g2` standard cells,
simulated from the kit's SPICE on its own supply (`vdd_seq`), so its current stays out of the
macro's. The d_cosim fallback is not used.

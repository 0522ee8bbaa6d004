# BUKA

BUKA is a 256-bit (16 words by 16 bits) single-port 6T SRAM hard macro for the IHP SG13G2
process, made for a wearable ECG patch. It keeps beat templates through sleep with its array
held at a retention voltage by a diode clamp, and once awake it reads at 50 MHz with a clock to
output time well inside 5 ns. Every block is a hand-written ngspice subcircuit on the kit's
`sg13_lv` devices, and a SystemVerilog sequencer drives its sleep and wake sequence.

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

All figures below come from the schematic (no block is drawn yet) with the kit's models,
simulated by `signoff`, and each is the worst over the corners (and samples) that its row runs.
They are from the CI run (`.ci/run`, which runs `signoff run signoff/buka.toml`) of commit
4fd0c43 on a clean clone with an empty HOME. That run ended `SIGNOFF OPEN` on both
configurations, with every locked and project row that is built met, in 39.5 minutes and 302
CPU-minutes on 8 cores.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| Checkerboard, write, 500 ns sleep, wake, read (`function`, `function_typical`) | 0 bits | 0 bits | every corner |
| Inverse checkerboard (`function_inverse`, `function_inverse_typical`) | 0 bits | 0 bits | every corner |
| Address pattern (project row) | 0 bits | 0 bits | every corner |
| Read access, CLK to Q, 1.08 V | at most 5 ns (stretch 3 ns) | 2.73 ns | ss_cold, 70 C |
| Read SNM, mean less 3 sigma, 1.08 V | at least 50 mV (project row 90 mV) | 113.1 mV | ff_hot |
| Hold SNM at retention, mean less 3 sigma | at least 80 mV | 183.0 mV | fs_hot |
| Write margin, mean less 3 sigma, 1.08 V | at least 250 mV (project row 300 mV) | 333.4 mV | ss_cold |
| Sleep current | at most 200 nA (project row 180 nA, stretch 80 nA) | 165.2 nA | ff_hot |
| Sleep current, 10 samples at ff_hot (project row) | at most 200 nA each | 176.6 nA | ff_hot, sample 6 |
| Wake-up, release to first correct read | at most 100 ns | 81.6 ns | ss_cold |
| Active current, alternating read and write, 50 MHz | at most 150 uA | 135.6 uA | tt |
| Forced power-up, highest word line (project row) | at most 100 mV | 1.35 mV | fs_hot |
| Forced power-up, cells flipped (project row) | 0 cells | 0 | every corner |
| Sense-amplifier offset sigma (project row) | at most 12 mV | 9.00 mV | ff_hot |
| Sense-amplifier offset, mean plus and less 3 sigma (project rows) | within 60 mV | +27.5 and -26.7 mV | sf_cold, ff_hot |
| Sense-node gap at the decision (project row) | at least 50% of VDDP | 99.995% | ff_hot |
| Word line to tail, mean less 3 sigma (project row) | at least 0.12 ns | 0.204 ns | ff_hot |
| Weak-cell split at the tail's turn-on, mean less 3 sigma (project row) | at least 120 mV | 141.1 mV | sf_cold |
| Whole-macro read, 8 samples at ss_cold (project row) | 0 bits each | 0 bits in each, access 2.61 to 2.74 ns | ss_cold |
| Sequencer netlist on transistors (project row) | 0 checks | 0 | every corner |

The read bench also prints the sag of VDDP at a read (`vddp_droop_mv`): 42 to 45 mV at ss_cold
and up to 59.9 mV at ff_hot, 70 C, against the plan's 50 mV (listed in `signoff/pending`).
Three of the eight read samples at ss_cold finished on their second set of solver options
(`reltol=3e-4`); at the default reltol the access comes out about 0.1 ns longer than at a
tighter one (`doc/verification.rst`).

The sleep current misses its stretch row, as the review of the plan predicted for this array.
The read SNM butterfly at tt and 1.08 V (`signoff sim signoff/buka.toml snm_read --corner tt
--samples 0 --at vdd=1.08`, schematic) is plotted in `doc/snm_read_tt.png` by
`scripts/plot_butterfly.py`.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`
with their figures or reasons. The crossing runs (`make crossings`) and the CPU ledger are in
`doc/verification.rst`, and the review of the first cut in `doc/design_review.rst`.

## Getting started

The project needs ngspice 45, Yosys with `read_slang`, Python 3 and the IHP SG13G2 kit under
`$PDK_ROOT`, and the installed sign-off command `signoff`, which judges every figure against the
specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line
of `SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make main     # builds the netlists and runs the checkerboard at tt, printing its errors
.ci/run       # the test command: pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python packages (numpy, scipy, pytest, matplotlib) into
`build/venv`, calls `make check`, prints `signoff/pending` and exits non-zero on `SIGNOFF FAIL`
or `SIGNOFF ERROR`. Single benches run as `make BENCH CORNER=ss_cold`, which calls
`signoff sim signoff/buka.toml BENCH --corner ss_cold`.

## Layout of the repository

| Path | Contents |
|---|---|
| `netlist/` | One subcircuit a file. `row_decoder.spice` is typed out by `scripts/row_decoder.py` and `buka_sequencer.spice` by `scripts/sequencer_spice.py` from the Yosys netlist |
| `rtl/buka_sequencer.sv` | Sleep and wake sequencer |
| `bench/` | ngspice decks and command benches. The whole-macro benches share `host.py`; `awake.nodeset` and `sae_margin.nodeset` are typed out by `scripts/make_nodesets.py` from a run at tt |
| `buka/snm.py` | SNM from a 45-degree rotated butterfly |
| `tests/` | pytest tests with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | Configuration, the locked limits and the pending list |
| `doc/` | Design review, verification notes with the CPU ledger, and design failures |

The sequencer runs in the transistor benches as its Yosys netlist of `sg13g2` standard cells,
simulated from the kit's SPICE on its own supply (`vdd_seq`), so its current stays out of the
macro's. The d_cosim fallback is not used.

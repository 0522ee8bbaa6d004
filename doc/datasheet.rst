BUKA 16 x 16 SRAM macro
=======================

BUKA is a 256-bit (16 words by 16 bits) single-port 6T SRAM hard macro for IHP SG13G2, built
for a wearable ECG patch that keeps its beat templates through sleep. In sleep the periphery
is switched off by a PMOS header and the array sits on a diode clamp at a retention voltage.
Awake, it reads and writes one word per cycle of a 50 MHz clock. A small sleep and wake
sequencer, kept apart on the always-on supply, drives the header and the isolation and raises
a counted READY.

Every block is a hand-written ngspice subcircuit on the kit's ``sg13_lv`` devices, except the
sequencer, which is SystemVerilog synthesised to ``sg13g2_stdcell``. One column is drawn and
extracted, and every whole-macro figure below is simulated with the extracted column in all 16
places.

.. list-table::

   * - Name
     - ``buka``
   * - Size
     - 16 words by 16 bits
   * - Column mux
     - none, one column a bit
   * - Ports
     - one, read or write in each cycle
   * - Area
     - column 4.29 by 80.76 um; macro about 15,000 um2, an estimate (see the area below)
   * - Access
     - one cycle; Q is valid 3.07 ns after CLK at worst (CI run of 4e82307, extracted column),
       and holds until the next read

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply ``VDD``
     - 1.08
     - 1.32
     - V
   * - Temperature
     - -10
     - 70
     - C
   * - Clock frequency
     -
     - 50
     - MHz

The macro is simulated at five corners of the kit's models: tt (1.2 V, 27 C), ss_cold
(1.08 V, -10 C), ff_hot (1.32 V, 70 C), sf_cold (1.08 V, -10 C) and fs_hot (1.08 V, 70 C). The
slow and fast corners take the kit's worst and best resistors and capacitors. Rows held at
1.08 V run at that supply at every corner, and the read access at -10 and 70 C as well.

Block diagram
-------------

::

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

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Sensitivity
     - Direction
     - Description
   * - ``CLK``
     - clock
     - input
     - Clock. Every access starts on its rising edge.
   * - ``CE``
     - rising ``CLK``
     - input
     - Access enable.
   * - ``WE``
     - rising ``CLK``
     - input
     - Write when high, read when low.
   * - ``A[3:0]``
     - rising ``CLK``
     - input
     - Word address.
   * - ``D[15:0]``
     - rising ``CLK`` of a write
     - input
     - Write data.
   * - ``Q[15:0]``
     - rising ``CLK`` of a read
     - output
     - Read data, no high-impedance state. Q holds the last word read through writes and idle
       cycles, and is low while ``ISO`` is high.
   * - ``SLEEP``
     - level
     - input
     - High turns the periphery header and the array switch off. The array then sits on the
       retention clamp.
   * - ``ISO``
     - level
     - input
     - High blocks the clock, holds every word line low and clamps ``Q`` low. Always-on.
   * - ``VDD``, ``VSS``
     -
     - supply
     - Always-on supply and ground. The periphery supply VDDP and the array supply VDDA are
       internal.

.. list-table:: Operation
   :header-rows: 1

   * - ``ISO``
     - ``CE``
     - ``WE``
     - Operation on the rising edge of ``CLK``
   * - 1
     - any
     - any
     - none; ``Q`` low
   * - 0
     - 0
     - any
     - none; ``Q`` holds
   * - 0
     - 1
     - 0
     - read of ``A``
   * - 0
     - 1
     - 1
     - write of ``D`` at ``A``; ``Q`` holds

The sequencer (``rtl/buka_sequencer.sv``) sits on the always-on supply beside the macro.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - The macro's clock.
   * - ``rst_n``
     - input
     - Asynchronous reset, active low. Reset enters the wake count, so ``ready`` rises on the
       fourth edge after ``rst_n`` rises.
   * - ``sleep_req``
     - input
     - High asks for sleep, low for wake. Sampled on the rising edge.
   * - ``sleep``, ``iso``
     - output
     - Drive the macro's ``SLEEP`` and ``ISO``.
   * - ``ready``
     - output
     - High while the macro may be accessed.

Read and write timing
---------------------

The host changes ``CE``, ``WE``, ``A`` and ``D`` while ``CLK`` is low, as every whole-macro bench
does (8 ns before the rising edge, ``bench/host.py``), and the control registers sample them on
the rising edge of ``CLK``. The registers need their inputs held for a time after the rising
edge that is not characterised, and no setup time shorter than the benches' 8 ns is
characterised either. An input that changes shortly after the edge can be captured as the new
value, so inputs launched on the rising edge are not covered. A read opens the word line about
1.1 ns after the edge at tt, fires the sense amplifiers about 0.2 ns later (the read below), and
``Q`` settles within the access time below. The word line closes as the sense amplifiers cut
the bitlines away, so the bitline swing stays near the sensed split. Precharge waits until the
word line and the write drivers are off.

.. image:: read_timing.png
   :alt: One read at tt: CLK, word line, SAE, bitline pair and Q against time

The read above is the read bench (``bench/awake.py read``) at tt, 1.2 V and 27 C, run by
``make plots`` with the extracted column. The clock rises at 30.07 ns, the word line at
31.18 ns and SAE at 31.39 ns, with a split of 361 mV on the bitlines when SAE fires, and ``Q0``
crosses half rail 1.87 ns after the clock.

Sleep and wake
--------------

The sequencer enters sleep in three edges and leaves it in three, as in its state table.

.. list-table::
   :header-rows: 1

   * - Edge after ``sleep_req`` rises
     - ``ready``
     - ``iso``
     - ``sleep``
   * - 1
     - low
     - low
     - low
   * - 2
     - low
     - high
     - low
   * - 3
     - low
     - high
     - high

An access launched on the first edge still completes, because ``iso`` stays low for that
cycle. A request that falls before the third edge cancels the entry, and the macro is ready
again on the cancelling edge. After ``sleep_req`` falls, ``sleep`` drops on the edge that
samples it, and ``iso`` falls and ``ready`` rises two edges later. The wake time is set by the
header turning on and VDDP and VDDA recovering within those two cycles.

.. image:: wake_timing.png
   :alt: Wake at tt: release, SLEEP and ISO, VDDP and VDDA, READY and the first read

The wake above is the wake bench (``bench/wake.py``) at tt, run by ``make plots``: the macro
sits in its settled sleep state, ``sleep_req`` falls at 51.07 ns, ``ready`` rises at 110.29 ns
and the first read of word 0 gives a correct ``Q`` 80.9 ns after the release.

Results over every corner
-------------------------

Each figure is the worst over the samples and temperatures that its row runs at that corner,
from the CI run of 411a3e0 (``.ci/run`` on a clean clone), as signoff wrote them to
``spec/values.csv`` and ``scripts/datasheet_table.py`` typed them out. The corners are those of
the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -10 C), ff_hot (1.32 V, 70 C), sf_cold
(1.08 V, -10 C) and fs_hot (1.08 V, 70 C). Rows held at 1.08 V run at that supply at every
corner. "Extracted column" means the whole macro with the extracted column in all 16 places and
the decoder, control, power switch and sequencer as schematics. Every row is met but the
active current. Its 147.8 uA is read at a 1 ns largest step, which undersamples the current's
spikes, and at a 500 ps step the same bench reads 151.2 uA at tt (the ``active`` deck of the CI
run of 5f1e8b7 at that step, extracted column, ``doc/verification.rst``), over its 150 uA
limit. The miss is listed in ``signoff/pending``.

.. include:: datasheet_results.rst

The sequencer passes its self-checking Icarus bench (``tests/sequencer_tb.sv``) with no
failure and no unknown output after reset. Through the kit's stock OpenROAD flow
(``scripts/sequencer_flow.sh``) in the CI run of 4e82307 it routes with no violation, with
setup and hold slack of 10.96 and 0.41 ns at the slow Liberty corner and 11.47 and 0.14 ns at
the fast one, 5% derate.

Margins and bit failures
------------------------

.. image:: butterflies.png
   :alt: Read and hold butterflies of the nominal bitcell at tt

The read butterfly (1.08 V) and the hold butterfly at the clamp's voltage (0.748 V at 1.08 V)
are of the nominal bitcell schematic at tt, from ``make plots``. Their SNMs are 206 and 310 mV.

The failure probability of a cell comes from the access and margin model (``buka/model.py``).
Its parameters are measured at each corner by the ``model`` bench, with 64 cells of fixed-seed
mismatch in one run for the read current, the read SNM and the hold SNM at array voltages from
0.15 to 1.0 V. Each margin is taken as Gaussian, and a cell fails where its margin falls below
zero, so the probabilities below are Gaussian tails and are stated with their distance in sigma.
The read-current mechanism counts a cell as failed when its bitline split falls below the
60 mV that the sense-amplifier rows allow for its offset at 3 sigma.

.. image:: bitfail_vs_vdda.png
   :alt: Model hold-failure probability of a cell and of the array against VDDA

The plot is made by ``make model``, which was run outside CI on the benches of 75b42ab; its
parameter files are equal to those of the model bench in the CI run of 4e82307. The curves
are the model's, for tt and for fs_hot, whose hold margin at its own clamp voltage
is nearest to zero. At the clamp's voltage the hold margin is 32 sigma from zero at fs_hot and
more at every other corner, so retention is not what limits the array. A Gaussian tail that
far beyond 64 samples only says that the margin is large; the real tail of the margin is not
known to that depth. Hold failures of the array become likely only below about 0.25 V at
fs_hot and 0.15 V at tt. The crosses are the share of the 64 simulated cells that lost a lobe,
at array voltages below the Gaussian's table (all 64 at 0.15 V and one at 0.2 V, fs_hot).

Awake, at each corner's own supply (model, CI run of 4e82307), the weakest mechanism is the read
SNM at the fast-NMOS corners (13.5 sigma from zero at ff_hot, 15.6 at fs_hot) and the read
current at the slow-NMOS corners (15.7 sigma at ss_cold, 16.4 at sf_cold). The model table below
gives the smallest distance at each corner.

Model of the access time
------------------------

The model sums the read in its order: clock to word line, word line to SAE, the latch's
resolve time at the bitline split (cell current times the time the word line is open before
SAE, over the bitline capacitance) and the sense amplifier's output delay. The first two come
from a run of the control and decoder with the gates of 16 columns and the extracted wiring,
the split from the cell's read current and a discharge of the extracted bitline, and the
last two from 16 extracted columns that start split by 100 and 400 mV and fire together on the
switched supply. The model bench then runs the transistor read at the same corner and prints
the difference. The table gives the figures of the CI run of 411a3e0. The model is within
0.8 to 3.0% of the transistors, and a little fast at every corner.

.. include:: datasheet_model.rst

The model's split is the linear one. It is higher than the split on the bitlines of the
transistor read (361 mV at tt, 1.2 V, in the read plotted above), because the cell current falls
as the word line ramps and the bitline drops, but it only enters the resolve time through a
logarithm.

Physical layout and area
------------------------

.. image:: column_layout.png
   :alt: Drawn column, array at the top and periphery below

One column is drawn, by ``scripts/column_layout.py`` (``doc/column.rst``): from the top, a tie
row, the 16 bitcells, a second tie row and the gap between the VDDA and VDDP wells, then the
precharge, write driver and sense amplifier. It passes the kit's DRC and LVS decks, and its
extraction is what every whole-macro bench simulates.

The drawn column is 4.29 by 80.76 um, 346.5 um2 at its pitch, so 16 columns are 68.6 by
80.76 um (5,545 um2). From the kit's cell sizes, the control's 44 cells take 1,383 um2 and the
sequencer's 32 cells 541 um2. With an estimate of 1,000 um2 for the row decoder and 200 um2
for the header, and the standard cells at 70% utilisation, the devices take about 9,500 um2.
The six MIM plates that decouple VDDP are 50 by 50 um each (15,000 um2). They sit on the top
metals, above the array and periphery where those leave room, so they set the footprint at
about 15,000 um2. The macro is not drawn beyond the column, so this is an estimate.

Notes
-----

* The macro has no feedback amplifier and no self-biased block, so no stability or start-up
  row applies.
* The sense amplifier's offset is untrimmed. Its sigma is 9.0 mV at worst (ff_hot), and its
  mean plus and less 3 sigma stay within +27.5 and -26.7 mV (CI run of 4e82307, schematic).
* Two stretch rows, which gate nothing, are missed in the CI run of 4e82307: the read access
  (extracted column) is 3.07 ns against 3 ns at ss_cold and 70 C, and the sleep current
  164.9 nA against 80 nA at ff_hot.
* VDDP sags by up to 65 mV at a read (ff_hot, 70 C, CI run of 4e82307, extracted column)
  against the plan's 50 mV. This is listed in ``signoff/pending``.

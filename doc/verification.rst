Verification
============

Every figure of the macro comes from ngspice on the kit's models, run by ``signoff`` from the
benches in ``bench/`` as configured in ``signoff/buka.toml``. Nothing is drawn yet, so every
figure is from the schematic, with the estimated wire loads of ``netlist/buka.spice``.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - ``checkerboard``, ``checkerboard_inverse``
     - Two transients of the whole macro with the sequencer netlist. The first resets the
       sequencer, writes the pattern to all 16 words and enters sleep. The second starts from
       the settled sleep state holding what the first left in every cell and sequencer
       register, sleeps 500 ns with the clock stopped, releases, and reads all 16 words.
     - ``errors``, ``write_wrong_bits``, ``vdda_sleep_v``, ``vdda_drift_mv``
   * - ``address``
     - Word k is written with k in every nibble, all 16 words first, then all 16 are read
       back. Each word starts as the complement of its first write.
     - ``errors``
   * - ``read``
     - Words 3 and 12 start holding a pattern and its inverse and are read three times in
       turn. The last two reads toggle every Q and are timed, CLK to the last crossing of half
       rail before the sample point, the worst over every column and both values. Run nominal
       at every corner at -10 C and 70 C, and under 8 samples at ss_cold.
     - ``access_ns``, ``split_mv`` (smallest sense-node split when the tail conducts),
       ``vddp_droop_mv``, ``wrong_bits``
   * - ``snm_read``, ``snm_hold``
     - Two half cells in the 45-degree rotated fixture. ``buka.snm`` takes the smaller lobe
       maximum times cos 45. The hold bench first finds VDDA from the power switch and 256
       cells in sleep.
     - ``snm_mv``, ``vdda_v``
   * - ``write``
     - Whole cell, WL and BLB at VDD, BL swept down.
     - ``margin_mv``
   * - ``sleep``
     - Macro in the settled sleep state holding a checkerboard, average VDD current over
       200 ns.
     - ``i_sleep_na``, ``vdda_sleep_v``, ``vddp_sleep_v``
   * - ``wake``
     - Settled sleep state, release, first read of a word through the sequencer.
     - ``wake_ns``, VDDP and VDDA shortfall at the first word line, Q while ISO is high
   * - ``wake_forced``
     - The macro powered with ISO high and CLK high, the two clock gates open and the CE, WE,
       address and data registers at CE = WE = 1, A = 15, D = FFFF by ``.ic``, as VDDP's ramp can
       leave them. ISO falls after the next edge, and the run ends just before the first access.
     - ``wl_max_mv`` (highest word line), ``wen_max_mv``, ``flipped_cells``
   * - ``active``
     - Ten cycles alternating write and read at 50 MHz, every data bit toggling.
     - ``i_avg_ua``
   * - ``sa_offset``
     - Sense amplifier alone, bisection of the split at which its decision flips, then the
       sense nodes 2 mV either side of the trip point.
     - ``offset_mv``, ``apart_pct`` (the smaller gap of the sense nodes as a share of VDDP),
       ``resolve_ns``
   * - ``sae_margin``
     - Control block, decoder and one column with its 16 cells, with 15 more columns of
       precharge, write driver, sense amplifier and one cell as loads. A read of word 0 follows
       a read of word 15, so the address changes while CE stays high.
     - ``margin_ns`` (word line at 50% to the tail conducting), ``split_mv`` (sense nodes when
       the tail conducts), ``clk_to_wl_ns``, ``wrong_bits``
   * - ``sa_resolve``
     - Sense amplifier alone: reads of both values, a write-like disturbance, ISO and a VDDP
       ramp.
     - resolve and latch-to-Q times, Q levels
   * - ``sequencer_tran``
     - Sequencer netlist alone on transistors: entry, cancel at E1 and E2, release and reset.
     - ``sequence_errors`` and edge-to-output delays

The settled sleep state is set up by holding the low node of every cell at 0 V with ``.ic``
during the operating point of the transient and leaving VDDA and every other node free. The
benches check that VDDA moves by at most 10 mV over the sleep window, and a run that fails this
exits with an error instead of printing a figure.

The awake benches (``read``, ``address``, ``active``) and the write run of each checkerboard start
powered. VDDP, VDDA, the header gate and the SLEEP and ISO buffers are held by ``.ic`` during the
operating point, and every cell is decided by holding its low node at 0 V. Without this some
mismatch draws at ss_cold had no operating point, and the nominal cells came up metastable.

CPU ledger
----------

CPU time of one run on one core, measured on this machine by ``/usr/bin/time`` around
``signoff sim`` or from the run's own log. The plan gives each function transient 8 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU time of one run
     - Measured at
   * - ``checkerboard``, ``checkerboard_inverse``
     - 10
     - about 20 minutes (write run 5, sleep and read run about 15)
     - every corner, CI run
   * - ``address``
     - 5
     - 10 minutes
     - tt
   * - ``read``
     - 10
     - 2 minutes
     - tt and ss_cold, each at -10 C and 70 C
   * - ``wake``
     - 5
     - 2 to 2.3 minutes
     - tt, ss_cold
   * - ``active``
     - 1
     - 3.4 minutes
     - tt
   * - ``sleep``
     - 5
     - 16 s
     - ff_hot
   * - ``snm_hold``
     - 150
     - 3.5 to 4.7 s a sample
     - every corner
   * - ``sa_offset``
     - 150
     - 2.8 to 3.0 s a sample
     - every corner
   * - ``snm_read``, ``write``
     - 150 each
     - 0.3 s and 0.2 s a sample
     - every corner
   * - ``sa_resolve``
     - 5
     - 7 s
     - tt
   * - ``sequencer_tran``
     - 5
     - 20 s
     - tt

The second run of each checkerboard is over its 8-minute budget. It needs ``reltol=1e-4`` and a
200 ps maximum step to get through the wake (see the design failures). The whole CI run took
40.5 minutes and 281 CPU-minutes on 8 cores, over the 25 minutes that the plan allows. Both are
listed in ``signoff/pending``. The times of the checkerboard are taken from the file times of the
CI run, the others from ``/usr/bin/time`` around single runs with the earlier solver options.

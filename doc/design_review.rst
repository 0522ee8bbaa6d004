Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. A second reading of the plan later added two cases. Each finding is kept below in our own
words, with the fix and the bench or row of this project that covers it. Findings whose part is
not built yet name that part and stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - READY fell on the edge that sampled the sleep request and ISO rose a few hundred ps
       later, so a write launched on that edge was cut. At wake, ISO fell while CLK was high
       and a plain clock gate cut a runt internal edge.
     - serious
     - Entry takes three edges (READY after E0, ISO after E1, SLEEP after E2). The control
       block gates the clock with the kit's latch gate (``sg13g2_lgcp_1``), which takes ISO only
       while CLK is low.
     - ``checkerboard`` and ``checkerboard_inverse`` run entry and wake through the sequencer
       netlist on transistors. The sequencer's own Icarus bench, with an access on the sampling
       edge, is not built yet (open).
   * - 2
     - A checkerboard depends on A[0] alone, so a predecoder ignoring A[1] or stuck high passes.
     - serious
     - Project ``address`` bench: word k holds k in every nibble, read back on the next edge,
       then all words read again.
     - ``address`` row, every corner.
   * - 3
     - A 500 ns sleep barely moves VDDA where the array leaks little, so function rows could
       pass while cells flip at the settled retention voltage.
     - serious
     - The second run of each checkerboard, and the sleep and wake benches, start from the
       settled sleep state: every cell's low node held by ``.ic`` during the operating point,
       VDDA left to settle with the clamp, and a drift above 10 mV over the window fails the run.
     - ``function``, ``function_inverse``, ``sleep_current`` and ``wake_up`` rows.
   * - 4
     - The lowest retention voltage is at 1.08 V and 70 C on fs and ff, not at ss and cold.
       A two-diode clamp would leave about 0.36 V at fs_hot.
     - serious
     - One diode-connected PMOS (0.15/3 um). VDDA is printed by the sleep, hold and
       checkerboard benches at every corner.
     - ``hold_snm_retention`` at every corner at 1.08 V.
   * - 5
     - CI did not fit in its time on two cores.
     - serious
     - 30 samples a margin row at five corners, short hold samples, KLU and a stopped clock
       in the long transients, faults aimed at the read SNM row. The CPU time of every bench
       is in the verification notes.
     - Whole CI run, with the ledger in ``doc/verification.rst``.
   * - 6
     - A Q clamp fought a powered Q buffer while ISO was high.
     - moderate
     - Q is NOR(latch, ISO) on VDDP. The NOR's ISO pull-down, driven from the always-on ISO
       buffer, is the keeper that holds Q low with VDDP off. The output latch is also cleared
       in sleep, so Q comes out of wake low.
     - ``wake`` prints the highest Q while ISO is high and VDDP is up, and the VDDP shortfall at
       the first word line. ``sa_resolve`` shows Q through a VDDP ramp with ISO high.
   * - 7
     - A reset during sleep turned the header on and let ISO fall too early.
     - moderate
     - The wake count after a reset is one edge longer.
     - RTL done. The sequencer bench case with a reset during sleep is not built yet (open).
   * - 8
     - The stretch array budget (0.21 nA a cell) cannot be met, because one access device per
       cell also leaks into a bitline near 0 V.
     - moderate
     - Access leakage added to the budget. The stretch sleep row stays printed as unmet.
     - ``sleep_current`` and ``sleep_current_stretch``.
   * - 9
     - No bench measured the sense-amplifier offset or the bitline split at SAE. A matched
       latch reads correctly with a 40 mV split, while an untrimmed 25 mV offset sigma would
       misread about 11% of amplifiers.
     - serious
     - Project bench ``sa_offset``: bisection of the input split at which the decision flips,
       30 fixed-seed samples at every corner. The ``read`` bench prints the smallest bitline
       split at SAE over all columns.
     - ``sa_offset`` row (sigma at most 12 mV, every corner). The split of a 3-sigma weak cell
       is not yet a row (open, see ``signoff/pending``).
   * - 10
     - A sleep request of one or two cycles went through the whole entry, so ready and the
       first read came 20 to 40 ns late.
     - serious
     - A request sampled low at E1 or E2, before SLEEP rises, cancels the entry on that edge
       (ISO low, READY high).
     - RTL done and run in Icarus and on transistors at tt. The one- and two-cycle cases of the
       sequencer bench are not built yet (open).

Two races were left to the design. WLEN waits one delay cell after the internal clock, so the
address registers have settled before any predecoder opens, and the ``address`` bench runs
back-to-back accesses to different words. Precharge stays off until the word-line and write
enables have fallen, which removes the overlap with the write drivers at the falling edge.

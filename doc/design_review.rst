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
       netlist on transistors. The sequencer's Icarus bench (``sequencer_bench``) runs an entry
       with an access on the sampling edge, and a release at six places in the period.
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
     - ``sequencer_bench`` and ``sequencer_reset``: the Icarus bench resets the sequencer during
       sleep and during the wake count, and checks SLEEP, ISO and READY at every edge.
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
     - ``sa_offset`` row (sigma at most 12 mV, every corner), and ``weak_cell_split``: the
       sense-node split when the tail conducts, mean less 3 sigma over the cell, timing and
       amplifier mismatch, at least 120 mV at every corner.
   * - 10
     - A sleep request of one or two cycles went through the whole entry, so ready and the
       first read came 20 to 40 ns late.
     - serious
     - A request sampled low at E1 or E2, before SLEEP rises, cancels the entry on that edge
       (ISO low, READY high).
     - ``sequencer_bench`` (one- and two-cycle requests that cancel, in Icarus) and
       ``sequencer_transistors`` (cancel at E1 and E2 on the netlist, every corner).

Two races were left to the design. WLEN waits for the registers' clock to Q after the internal
clock, so the address has settled before any predecoder opens, and the ``address`` bench runs
back-to-back accesses to different words. Precharge stays off until the word-line and write
enables have fallen, which removes the overlap with the write drivers at the falling edge.

Review of the first cut
-----------------------

The first cut was reviewed from its netlists, from waveforms of the read and wake benches at
ss_cold, and from runs of the benches under fixed-seed mismatch. Each case below was shown by
the shortest run we could find, on the first cut, before its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - VDDP ramps while CLK is high at wake, so the two latch clock gates and the unreset
       address, CE, WE and data registers came up in whatever state the ramp left. With the
       worst state forced by ``.ic`` (gates open, CE = WE = 1, A = 15, D = FFFF) word line 15
       rose to 528 mV against its ISO pull-down at tt and 363 mV at fs_hot, and WEN went to the
       full supply (``wake_forced`` on the first cut). At ss_cold and ff_hot those runs stopped
       in ngspice.
     - serious
     - CE and WE are cleared by ``run`` (ISO inverted on VDDP), and WLEN, WEN and SAE are gated
       by ``run``, so no state of the latches or registers can start an access while ISO is high.
     - ``wake_forced_wordline`` (at most 100 mV) and ``wake_forced_cells`` (0 cells), every
       corner.
   * - 12
     - SAE raced the word line. The SAE chain started at the late clock, but on the first read
       after an idle cycle or after wake the word line waits for CE's register, which switches
       later. Under 8 samples of ``wake`` at ss_cold, 6 to 8 of the 8 zeros of word 0 were
       misread in four samples, and at tt and fs_hot 3 to 5 bits in three samples. Once CE was
       cleared by ``run`` the first read after wake lost its word line altogether (a 0.3 ns WLEN
       runt at tt).
     - serious
     - The SAE chain starts from the AND of the late clock and the read decision, and the
       enables wait for the registers' clock to Q (``dlygate4sd3`` then ``dlygate4sd1``). The
       word-line cut is tapped from the middle of the SAE chain.
     - ``sae_margin`` (word line at 50% to the tail conducting, mean less 3 sigma of 30 samples
       at every corner, at least 0.12 ns) and ``read_mismatch`` (8 samples at ss_cold,
       0 wrong bits in each).
   * - 13
     - One SAE edge of about 0.5 ns drove the isolation and the tail, so the latch fired while
       still on the bitlines. The falling bitline was dragged to 0.56 V at ss_cold, and
       ``read.split_mv`` was taken after the latch had pulled.
     - serious
     - Each sense amplifier rebuilds SAE locally in two phases. The isolation turns off on the
       second inversion and the tail conducts two inversions later. The latch pair was halved
       to 2/0.26 um against the bitline charge.
     - ``weak_cell_split`` (split at the tail's turn-on, mean less 3 sigma over the cell, timing
       and amplifier mismatch, at least 120 mV). ``read.split_mv`` is now the sense-node split
       at the tail's turn-on.
   * - 14
     - ``sa_offset`` judged only the sign of the sense nodes, which a latch that never
       regenerates still gives, so its sigma could read near 0.
     - moderate
     - The bench prints the gap of the sense nodes 2 mV either side of the trip point as a share
       of VDDP. A copy with the tail tied off gives 0.18%.
     - ``sa_resolved`` (at least 50% in every sample), ``sa_offset_high`` and ``sa_offset_low``
       (mean plus and less 3 sigma within 60 mV, half the weak-cell split).
   * - 15
     - The write margin was 268 mV at ss_cold with a sigma of 28 mV, so another seed would fail
       its 250 mV about one time in fourteen.
     - moderate
     - Pull-up 0.15/1.2 um, access 0.20 um (the same current as 0.15 um, with less sigma and
       leakage) and pull-down 0.55 um.
     - ``write_margin_design`` (at least 300 mV) and ``read_snm_design`` (at least 90 mV), every
       corner at 1.08 V.
   * - 16
     - Eight samples of ``sleep`` at ff_hot gave 193.2 to 201.3 nA, and the bench's 16 output
       load inverters on ``vdd`` counted about 13 nA that is not the macro's.
     - serious
     - The loads have their own supply. The clamp is 0.15/3 um, and the new cell leaks less.
     - ``sleep_current_mismatch`` (10 samples at ff_hot, each at most 200 nA) and
       ``sleep_current_design`` (nominal at most 180 nA).
   * - 17
     - The active current had 7 uA of room, and each fF of extracted bitline costs about
       0.5 uA.
     - moderate
     - The local sense clock, the smaller latch and the word-line cut from the middle of the SAE
       chain keep the bitline swing near the sensed split. Isolation during writes was not
       needed.
     - ``active_current``.
   * - 18
     - The whole-macro benches did not converge under mismatch. In ``read`` at ss_cold 6 of 8
       samples failed their operating point. A bare operating point also left every cell of the
       awake benches metastable, and they flipped together a few ns into the run.
     - serious
     - The awake benches start powered, with VDDP, VDDA, the header gate and the SLEEP and ISO
       buffers held by ``.ic`` during the operating point, the output latches cleared as ISO
       leaves them, and every cell decided. The margin bench gives every node of each register
       loop.
     - ``read_mismatch`` (8 of 8 finish). Later runs showed two more causes, entries 20 and 21.
   * - 19
     - Read access took the first crossing of half-rail, which a glitch can satisfy. The review
       table gave the clamp as 0.3/1 um. VDDP droops about 80 mV at every read at ss_cold against
       the plan's 50 mV.
     - minor
     - Access is the last crossing before the sample point. The table is mended. The droop
       comes at the latch firing and the Q edges, not at precharge, and it is printed by
       ``read`` as ``vddp_droop_mv``. Six decoupling plates (about 22 pF) and a 120 um header
       bring it to 42 to 45 mV at ss_cold; in the CI run of 297613c it stays up to 60 mV at
       ff_hot and up to 52 mV at 70 C at tt, sf_cold and fs_hot (open).
     - ``read_access``; the droop stands in ``signoff/pending`` with its figures.
   * - 20
     - The operating point of every bench with the control block was found only by gmin
       stepping (20 to 45 CPU-seconds a run), because Newton from zero volts does not converge
       on chains of kit gates, and under mismatch it left registers free in 3 of 8 ``read``
       samples at ss_cold. The margin bench also stopped in 4 of 60 samples some 60 ps after
       the tail turned on, and read its margin 30 ps and its split 29 mV high at a 50 ps gear
       step.
     - serious
     - Nodesets of the idle state for every node that no ``.ic`` holds
       (``bench/sae_margin.nodeset``, ``bench/awake.nodeset``, typed out by
       ``scripts/make_nodesets.py``), and the trapezoidal rule at a 10 ps step in the margin
       bench.
     - ``sae_margin`` and ``weak_cell_split`` (every sample finishes, 150 at all five
       corners in the CI run of 4fd0c43), ``read_mismatch``.
   * - 21
     - The whole-macro runs stopped at the default reltol at fixed instants (the first latch
       firing of ``address`` at ss_cold, the VDDP ramp of the checkerboard wake at tt), and at
       ``reltol=1e-4`` they cost about 45 CPU-seconds a cycle, so the second checkerboard run
       took 939 CPU-seconds and ``address`` reached its time-out.
     - serious
     - Each run tries the default reltol, then ``reltol=3e-4``, then backward Euler, and moves on
       only when ngspice stops on its time step. The checkerboard read is a run of its own from
       the state the wake left, the write run starts awake, and ``address`` writes one word per
       address bit over its complement before reading all 16.
     - Every function, read, address, wake and active row; ``solver_attempts`` in each bench's
       output.
   * - 22
     - The operating point of every checkerboard run went through gmin stepping after a singular
       matrix (the write run at tt named ``xmem.xcontrol.we_q``): 388 Newton iterations and
       about 87 CPU-seconds for that run, about 90 CPU-seconds for each of the 30 checkerboard
       runs of a CI run. Every ``sleep``, ``wake`` and ``wake_forced`` run and about half the
       ``sa_offset`` samples went the same way, and in ``sleep`` gmin stepping stopped 0.3 mV
       short on VDDA, which read the sleep current at tt 0.7% high.
     - moderate
     - Every node that no ``.ic`` holds starts from a nodeset typed out from a run of its state
       (``bench/*.nodeset``), with the cells' nodes set by each deck from its own pattern. The
       runs that start asleep at ss_cold and ``wake_forced`` still step (``doc/verification.rst``).
     - ``op_iterations`` and ``op_stepping_runs`` in the output of every command bench, and the
       CPU ledger in ``doc/verification.rst``.
   * - 23
     - On a machine that other runs loaded to about 1.6 times its cores, the inverse
       checkerboard at fs_hot ran into its 45-minute time-out and CI failed on
       ``function_inverse``. Its single 16-word read stopped on its time step at the edge at
       290 ns and the second set of options ran the whole read again; on a quiet machine the
       bench took 22 minutes, half its time-out.
     - serious
     - The read is two runs of eight words, so a stop costs at most one of them again, and the
       500 ns of settled sleep a run of its own at 50 ns steps. The awake runs take a largest
       step of 500 ps, at which each of the four decks tried that had stopped at 1 ns finished
       on its first set of options; other decks still stop at it now and then and go on to the
       next set.
     - ``function`` and ``function_inverse`` at every corner; each bench's CPU time against a
       third of its time-out in the CPU ledger.
   * - 24
     - The datasheet called every row met, though the active current misses at a finer step,
       and let inputs change just after CLK rises, when they can be captured.
     - moderate
     - The miss is stated; inputs change while CLK is low.
     - ``active_current_converged``.

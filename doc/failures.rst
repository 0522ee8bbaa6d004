Design failures
===============

Each entry is a failure met while bringing the macro up, with its cause and the fix that stands.

Metastable array in the sleep state
-----------------------------------

The first sleep bench started from an operating point with a ``.nodeset`` on every cell node.
The first Newton solve failed, gmin stepping dropped the nodesets, and all 256 cells settled at
their metastable point (both nodes at 0.26 V at tt). VDDA sat at 0.54 V and the macro drew
1.5 uA. The fix holds the low node of every cell at 0 V by ``.ic``, which acts during the
operating point of the transient, and leaves the high node free.

Retention voltage pinned by the initial condition
-------------------------------------------------

The next attempt held both cell nodes by ``.ic``. The high node, forced to a guessed retention
voltage, pulled VDDA to the guess through the on pull-up, so the "settled" VDDA was only the
guess (0.900 V at tt against 0.939 V when free). Only the low node is held now, where the
forcing source carries no current. A plain ``op`` ignores ``.ic`` as well, which first hid this.

Time step too small in the whole-macro runs
-------------------------------------------

The first CI run lost most function runs to "timestep too small", always at a register of the
sequencer (``xseq.xn10.net12``): in the write run a few ns after the reset, in the wake and
second checkerboard run while VDDP ramps up after the release, and at ss_cold already in the
operating point. The same decks passed or failed from one set of options to the next, so
each run carried what was shown to get through at tt and ss_cold. The write run uses
``vntol=1e-7`` and ``itl1=1000``. The wake and the second checkerboard run first used
``reltol=1e-4``, ``itl1=1000`` and a 200 ps maximum step, at a high cost in CPU time. Once the
control block was gated by ``run`` they run at the default reltol with ``noopiter`` and the
200 ps step (see "Operating point under mismatch" below). The trapezoidal
method, ``rshunt`` and a soft-start header did not help, and ``rshunt`` was ruled out anyway
because its 1 pA a node is more than the whole array leaks at ss_cold.

The awake decks (read, address, active) stalled in the same way on the SLEEP pin, a node that
only drives two gates and had 10 fF of wire. Those static control lines are now taken as
100 fF, which is closer to their length anyway.

Sequencer registers in the sleep state
--------------------------------------

Holding only the storage pair of each sequencer register by ``.ic`` left the operating point
of the sleep state unsolvable at ss_cold. Every node of the slave side is now given, consistent
with the stored value, and the operating point converges at every corner run so far.

Slow whole-macro transients
---------------------------

The first read deck took 5.5 CPU-minutes for 130 ns with the default sparse solver and a 50 ps
maximum step, which would have put each checkerboard run far over its 8-minute budget. KLU
cut that to 1.5 minutes at a 200 ps step, and the function benches also stop the clock during
sleep so the 500 ns window costs few time points.

Kit devices called as M in decks
--------------------------------

A clamp probe in a deck called ``sg13_lv_pmos`` with an M line and ngspice found no model,
because the kit device is a subcircuit. signoff rewrites M lines only in the listed leaf blocks,
so decks and levels above them call the kit devices with X lines.

Cell ratio weaker than drawn
----------------------------

With a 0.30 um pull-down against a 0.15 um access device the read SNM row passed, but the
planted fault that swaps the two widths passed as well (51 mV at ff_hot against the 50 mV
limit). The kit's NMOS carries more current per um when narrow (about 425 uA/um at 0.15 um
against 285 uA/um at 0.30 um), so the drawn ratio of 2 was only about 1.3 in current. The
pull-down is 0.45 um now: the read SNM at ff_hot rose from 91 to 124 mV (mean less 3 sigma)
and the swapped cell falls to 18 mV.

Sleep current near its limit
----------------------------

The wider pull-down raised the array leakage and the sleep current at ff_hot reached 196 nA
against 200 nA. The clamp was lengthened from 1 um to 3 um, which lowers VDDA at ff_hot from
0.975 V to 0.898 V, and the header from 0.35 um to 0.5 um. The sleep current is 185 nA. The
hold SNM at fs_hot, where VDDA is lowest (0.645 V), still has over 200 mV.

Under mismatch the same design reached 201 nA in some samples at ff_hot, and the 16 output
loads of the benches had counted about 13 nA on ``vdd``. The loads now have their own supply,
the clamp is 0.15/3 um (a drop of 0.27 V cold to 0.48 V hot), and the cell's longer pull-up and
wider access device leak less (a 0.15 um NMOS leaks 1.61 nA/um at ff, 70 C and 0.9 V, against
0.97 nA/um at 0.20 um).

Active current over its limit
-----------------------------

The first cut drew 156 uA at tt against 150 uA. Two changes brought it to 143 uA. A read now
drops its word line once SAE has fired, so the bitline swings by about the sensed split, and
the 16 data registers are clocked on writes only through a second latch clock gate.

Slow output latch and a read-dependent offset
---------------------------------------------

The sense amplifier's output latch was first pulled up only through its weak holding device,
so latch to Q for a read 0 took 0.63 ns at tt and 1.08 V. Pull-ups gated straight from the
sense nodes then loaded those nodes by the stored value and shifted the offset by about 1.4 mV
with the last read. The pull-ups are now driven through a second inverter on each side and
gated by the SAE complement.

Sense node dip at ff_hot
------------------------

Widening the input pair or the tail for a lower offset made the winning sense node dip to
0.5 V and glitched its inverter to 0.5 V at ff_hot. The pair is 4/0.26 um with a 2/0.26 um PMOS
pair and a 2 um tail, which gives an offset sigma near 6.5 mV without the glitch.

Node above VDDP at ISO
----------------------

With the ISO PMOS of the Q stage next to Q, the node between the two PMOS rose to 1.21 V at a
1.08 V supply when ISO rose, and then drew displacement current from ISO while it relaxed. The
ISO PMOS now sits on the VDDP side.

Metastable cells in the hold bench
----------------------------------

The first operating point of the 256-cell array on the clamp left every cell at about 0.24 V
and VDDA at 0.50 V. With ``.ic`` guesses alone, every fs_hot sample lost its data. The hold
bench now gives VDDA a ``.nodeset`` beside the cell guesses, and checks that all 256 cells kept
their data before it runs the butterfly.

Write margin decided by the seed
--------------------------------

With a 0.15/0.35 um pull-up the write margin was 268 mV (mean less 3 sigma) at ss_cold, and the
minimum-size access device set most of its 28 mV sigma. A 1.0 um pull-up alone reached 327 mV
but took the read SNM at ff_hot down to 94 mV. The cell now has a 0.15/1.2 um pull-up, a
0.20 um access device, which carries the same current as a 0.15 um one with less spread, and a
0.55 um pull-down.

Hold bench solved by luck
-------------------------

The hold bench found VDDA with a plain ``op``, which ignores ``.ic``, so the state each cell came
up in depended on the solver's path. With the narrower clamp every fs_hot sample came up
metastable (VDDA 0.27 to 0.34 V). The bench now takes the operating point of a 2 ns transient
with the low node of every cell held by ``.ic`` and a guess for VDDA, and still checks that no
cell lost its data.

Sense enable ahead of the word line
-----------------------------------

The SAE chain started at the late clock, while on the first read after an idle cycle the word
line waits for CE's register. SAE fired first, and the word-line cut taken from the end of the
chain then killed WLEN as soon as the read decision rose. Once CE was cleared by ``run``, the
first read after wake returned 0000 at tt. The chain now starts from the read decision as well,
and the enables wait for the registers' clock to Q.

Latch fired on the bitlines
---------------------------

The isolation PMOS and the latch tail shared one slow SAE edge, so the tail conducted while the
isolation was still on and the latch dragged a bitline to 0.56 V at ss_cold. Each sense
amplifier now rebuilds SAE in two local phases.

Active current after the local sense clock
------------------------------------------

The first local clock added load, and with the latch no longer clamping the bitline a word-line
cut taken from the end of the SAE chain let the bitline swing 0.67 V at tt. The active current
rose to 156.7 uA. The cut is now tapped from the middle of the chain, the latch pair is halved
and the clock stages are smaller. A cut from the first delay cell made the word-line pulse too
short (124 mV of split at ss_cold).

Dead-latch check that failed a good latch
-----------------------------------------

The first regeneration check of ``sa_offset`` took the smallest gap of the sense nodes over every
bisection step, and so failed a healthy ss_cold sample on a step 0.05 mV from its trip point.
The check is now made 2 mV either side of the trip point.

Metastable cells in the awake benches
-------------------------------------

A bare operating point left every cell of the read, address and active benches at its
metastable point (0.486 V at ss_cold), and they flipped together a few ns into the run. The
address bench stopped at 5.6 ns there. Every cell is now decided by ``.ic`` on its low node, and
each word starts as the complement of its first write so that a lost write shows.

Operating point under mismatch
------------------------------

Some mismatch draws of the awake benches at ss_cold had no operating point: dynamic gmin, true
gmin and source stepping all failed. Holding only the power switch's nodes (VDDP, VDDA, the
header gate and the SLEEP and ISO buffers) by ``.ic`` was enough, and ``rshunt`` did not help.
The reported node ("sleep", ``xseq.xn10.net12``) was only the first free node of ngspice's
list, because every node was NaN when the run stopped. The sleep-state runs also wasted about
70 s a run on a direct Newton solve that never converges from the sleep state, so they now use
``noopiter`` with the default reltol.

Operating point found only by gmin stepping
-------------------------------------------

Every run of the margin bench spent 20 to 45 CPU-seconds in its operating point. The first
Newton solve failed after its 100 iterations (and after 1,000 with ``itl1=1000``), and dynamic
gmin stepping took another 1,100. The kit's PSP devices carry no voltage limiting, so Newton
from zero volts does not converge on a chain of gates: a deck of five kit inverters in series
already needs gmin stepping, while three converge in 12 iterations. Partial nodesets on the named
nets of our own blocks did not help, because the kit cells' internal nodes form the same
chains. The margin bench now includes ``bench/sae_margin.nodeset``, a nodeset for every node that
no ``.ic`` holds, typed out by ``scripts/make_nodesets.py`` from the operating point of a run at
tt as a share of VDD. The operating point of an ss_cold mismatch sample then takes 8 iterations
and lands within 1 mV of the gmin-stepping solution. Source stepping, spice3 gmin stepping and
``optran`` were tried and were slower or wrong.

Margin runs stopped at the latch decision
-----------------------------------------

Three of 30 samples at ss_cold (11, 12 and 21) and one at ff_hot (12) stopped with "timestep too
small" some 60 ps after the tail turned on, with the step at its 50 ps maximum until then. The
stop is numerical. The sample finishes with a 10 ps step, with the trapezoidal rule at 50 ps, or
with the 15 load cells left out, and no cell flips and no node is undefined. The PSP devices
are evaluated at the latest Newton iterate (``CKTrhsOld``) with no prediction of their own, and
ngspice does not restore it when it rejects a step, so a Newton step that fails inside the
regeneration of the 16 latches is retried from the failed iterate at every smaller step.
``itl4=100`` gives exactly the same iteration count and stop, and ``swign=0`` in a copy of the
model cards (no induced gate noise on the PSP noise node) stops at the same instant, which
clears the noise node. The shortest run that shows it is sample 11 at ss_cold with the
nodesets, 24 CPU-seconds.

The bench now uses the trapezoidal rule with a 10 ps maximum step, and all 60 samples finish.

Margin figures read high at a 50 ps step
----------------------------------------

With gear at a 50 ps step both figures came out optimistic, because the integration slows the
edges of the delay chains and the coupling into the isolated sense nodes. At ss_cold nominal
the margin read 0.531 ns and the split 251 mV against 0.500 ns and 222 mV at a 2 ps step, and at
tt 0.329 ns and 302 mV against 0.311 ns and 263 mV. Gear at 10 ps was still 8 ps and 11 mV high at
tt. The trapezoidal rule at 10 ps is within 3 ps and 4 mV of the 2 ps step at both corners.

Whole-macro read under mismatch
-------------------------------

In an earlier run three of 8 samples of ``read`` at ss_cold stopped, in the operating point or
a few ns into the run, before the first clock edge. The registers and clock gates of the control block were
free in that operating point, which gmin stepping reached from a zero guess. The read deck now
includes ``bench/read.nodeset``, typed out from a run at tt and -10 C in the same way as the
margin bench, and every one of the 8 samples reaches its operating point without gmin stepping
and reads 0 wrong bits (access 2.60 to 2.67 ns).

Time step too small, narrowed down
----------------------------------

Two stops at the default reltol were taken apart on copies of their decks. The address bench
at ss_cold stops at 112.39 ns as the sense tails turn on, and the second checkerboard run at tt
stops at 523.1 ns while VDDP ramps after the release. Both are deterministic: the same instant
comes back with the sparse solver in place of KLU, with ``vntol=1e-7`` and with ``itl4=50``, and
no accepted point before the stop holds a node out of its range. Both get through at
``reltol=3e-4`` and with backward Euler (``maxord=1``), at about 1.5 and 2 times the CPU time of
the default. A copy of the kit's PSP model compiled without the term that couples the induced
gate noise into the drain current got the address run through but not the wake, so that term
is not the cause. A run that starts with ``uic`` from the powered state, to save the operating
point, was no way out either: the kit's capacitors and the PSP devices have internal nodes that
``uic`` starts at 0 V, VDDP fell to 0.13 V in the first step, and the run stopped at 2.8 ns at
ss_cold.

The cause inside ngspice is not found. Every whole-macro run now goes through
``host.ngspice_settled``: it runs at the default reltol, and a run that stops on its time
step is run again at ``reltol=3e-4`` and then with backward Euler. Any other failure ends the
bench at once, every attempt keeps its deck and log, and each bench prints
``solver_attempts``. The wake runs start at ``reltol=3e-4``, because the default stops there.

Whole-macro runs over their CPU limit
-------------------------------------

At ``reltol=1e-4`` a read cycle of the whole macro took about 45 CPU-seconds. The second
checkerboard run (sleep, wake and 16 reads) took 939 CPU-seconds with a 1 ns maximum step and
over 1,100 with 200 ps, and the address bench (33 cycles) reached its 20-minute time-out at
ff_hot and sf_cold. At the default reltol with a 1 ns maximum step the read bench took 100
CPU-seconds against 203 before, with the access time 0.08 ns longer (2.20 against 2.12 ns at
tt, -10 C). The second checkerboard run is now two runs, the wake and the 16 reads, with the
read run starting from every cell, output latch and register as the wake run left it. The
write run no longer goes through the reset wake: the sequencer's registers start at the levels
of its awake state, taken from a short run of the sequencer alone. The address bench writes
only words 1, 2, 4 and 8, each over its complement, so that every address bit is written at
both values, and then reads all 16 words in pairs of complementary addresses (21 cycles in
place of 33).
Sleep current read off a point short of DC
------------------------------------------

A nodeset on VDDA made the sleep bench's first Newton solve converge in 13 iterations at
ff_hot, but it stopped 0.5 mV low on this high-impedance node. VDDA then crept 0.09 mV over the
window and the current read 0.26% high. Source stepping read 0.337 nA against 0.255 nA at
ss_cold, and at ``reltol=1e-4`` every stepping method failed there. The bench goes straight to
gmin stepping (``noopiter``), which lands on the DC point, and the window is sampled on 50 ns
steps because nothing moves in it.

Sequencer delays late
---------------------

The sequencer's transistor bench ran at a fixed 200 ps step with the default trtol, and every
printed delay came out 25 to 50 ps late against a 20 ps reference step. It now runs at
``trtol=1`` with a 1 ns maximum step, within 5 ps of the reference. No row judges these delays.

Hold bench spent its time printing
----------------------------------

The hold bench's array run printed each of its 512 cell nodes with a ``let`` and an ``echo`` over
the whole saved plot, which took about 1.5 s a run, more than its operating point. It now saves
only VDDA and the cell nodes and writes them in one table, which the bench reads back and
checks for every node.

VDDP sag at the read
--------------------

The read bench prints the sag of VDDP from just before the edge over the cycle. With three
decoupling plates (about 11 pF) and the 80 um header it was 72 mV at ss_cold and 83 to 88 mV at
fs_hot, against the plan's 50 mV. The sag does not come at precharge, as the plan expected, but
at the latch firing and the 16 Q edges. Four plates gave 61 mV at ss_cold and a 160 um header
55 mV. Six plates gave 46 mV at ss_cold and 53 to 55 mV at fs_hot, six with a 120 um header 49 to
51 mV at fs_hot, and seven with it 44 to 46 mV at fs_hot but 51 to 54 mV at ff_hot, where the Q
edges are fastest. The design keeps six plates and the 120 um header, which adds about 5 nA of
header leakage at ff_hot (165.2 against 160.1 nA). The sag stays a little over 50 mV at the
fast corners and is listed.

Checkerboard wake stopped on the ISO register
---------------------------------------------

The CI run of 6803568 failed both function rows at ss_cold: the checkerboard's wake run stopped
at 524.5 to 525.2 ns, 4.5 to 5.2 ns after the edge that samples the release, with ngspice's
time step at 1.25e-21 s on ``xseq.xn10.net12``, an internal node of the register that drives
ISO, on both of its sets of solver options. At tt and sf_cold the first set stopped there too
and the second got through. The standalone wake bench, which runs the same release at a
500 ps maximum step, had finished at every corner on its first set. Copies of the CI decks run
at 500 ps finished at all five corners for both patterns on the first set, and at 200 ps at
ss_cold too; ``reltol=1e-4`` failed its operating point. The wake run of the checkerboard now
takes the wake bench's 500 ps step, at about 30% more CPU time for that run than a first set
that finishes at 1 ns.

Right VSS rail joined only through the substrate
------------------------------------------------

The first LVS of the drawn array failed with a device that "reaches the rest of its net only
through the well or substrate". The two VSS rails of the column met only at the substrate ties
of the tie row, whose Metal1 is split around the NWell tie. Each tie row now carries a Metal3
strap from rail to rail.

Wide merged rails beside the bitlines
-------------------------------------

With the VSS rails drawn inside each column edge (Metal2, 0.2 um), three columns side by side
gave an M2.e error at every boundary. Two neighbouring rails merge into a 0.4 um line, wider
than 0.39 um, which needs 0.24 um to the bitline 0.21 um away. The rails are now centred on
the column edges, so neighbours share one 0.2 um rail. Their vias sit at the same place in
both columns or at least a via space apart.

Edge ties of neighbouring columns
---------------------------------

The same tiling check found pSD 0.27 um apart across the boundary, where the sense amplifier
has substrate ties at both edges at the same height (pSD.b asks for 0.31 um). The pSD of those
ties now runs out to the edge and joins the neighbour's.

Estimated loads counted twice in the sense-enable bench
-------------------------------------------------------

After the switch to the extracted column the sense-enable bench still carried its 14 fF
estimates on the read column's bitlines, on top of the extracted wiring. The nominal split at
the tail's turn-on fell from 205 to 123 mV at sf_cold, which looked like a slower cell until a
bitline alone was measured: 25.2 fF with the first drawn column (24.5 fF now) against 23.7 fF
for the schematic with its estimate. The estimates on the read column are gone, and the 15 lumped
columns carry 15 times the extracted wiring of one column. Before the cause was found, the
word line's cut was moved one delay later in a trial, which raised the split to 173 mV. It was
put back once the loads were mended.

Long wires in the first sense-amplifier layout
----------------------------------------------

The first drawn sense amplifier was 39 um tall, with its local sense clock at the bottom and
the latch at the top. Its internal wiring was large (ISO_OFF 13.8 fF, FIRE_B 8.8 fF, each sense
node 5.6 fF), and with it the active current rose from 135.6 to 161.7 uA at tt, over the
150 uA limit (in a run with the word-line trial of the entry above, worth about 2 uA), and the
read at tt from 2.16 to 2.47 ns. The latch core was redrawn with the
isolation and pull-up rows over the pull-down rows, the sense nodes joined between the rows,
and the long clock runs moved to Metal3. The sense nodes fell to 3.3 fF, ISO_OFF to 8.7 fF and
FIRE_B to 7.6 fF, the active current to 147.8 uA and the read at tt to 2.40 ns. The clock still
sits below the output stage, so three clock nets still run about 25 um.

Access model on an ideal supply
-------------------------------

The first cut of the access model ran the control, the decoder and a single sense amplifier on
an ideal supply. It came out 5.5% fast at tt (1.79 against 1.90 ns), and the read waveform
showed why: the word line and SAE were within 15 ps of the transistor read, but SAE to Q was
55 ps short, because in the read all 16 latches fire at once and VDDP sags through the header.
The block runs now take VDDP from the power switch with its decoupling, and the sense run fires
16 extracted columns together from the control's SAE buffer. The error is 0.8 to 3.3% over the
corners.

Hold sweep past the cells' limit
--------------------------------

The model's first hold sweep started at 0.10 V, where the operating point of the 64 butterflies
failed at ss_cold and ngspice fell back to a transient start, so the bench stopped. The sweep
now starts at 0.15 V. At fs_hot all 64 cells lose a lobe at 0.15 V and one at 0.2 V. Counted as
0 mV, those cells made a Gaussian of zero mean and sigma, and the interpolated bit-failure curve
showed a false plateau near 2% between 0.15 and 0.2 V. The Gaussian's table now holds only the
array voltages where every cell keeps both lobes, and the cells lost below that are plotted as
counts.

Operating points through gmin stepping
--------------------------------------

Every checkerboard run, every run that starts asleep (``sleep``, ``wake``, the checkerboards'
wake) and ``wake_forced`` reached its operating point only through gmin stepping, and so did
about half of the ``sa_offset`` samples. In the checkerboard's write run at tt the first Newton
solve hit a singular matrix (ngspice named ``xmem.xcontrol.we_q``) and gmin stepping took 388
iterations and about 87 CPU-seconds, some 45 CPU-minutes over the ten checkerboard benches of a
CI run. Every node that no ``.ic`` holds now starts from a nodeset typed out from a run of its
state (``doc/verification.rst``, starting guesses), and those operating points take 6 to 84
iterations in the final CI run, but for the runs that start asleep at ss_cold, where a PSP device's internal noise
node in the unpowered control block makes the matrix singular. In the sleep bench gmin stepping
had also stopped 0.3 mV short on VDDA, within Newton's tolerance, which read the sleep current
at tt 0.7% high (5.213 against 5.178 nA). A nodeset for ``wake_forced`` was tried and dropped:
its forced start leaves the sense amplifiers' set nodes with two solutions, and the guess from
tt chose the other one at ff_hot.

Whole transients run again after a stop
---------------------------------------

A run that ngspice stops on its time step is run again from the start with the next set of
solver options. At fs_hot the inverse checkerboard's single read run of 16 words stopped at the
edge at 290 ns, after about 340 CPU-seconds, and its second set took 454 CPU-seconds more; with
the operating points through gmin stepping the whole bench took 22 minutes on a quiet machine,
and on a busy one it ran into its 45-minute time-out. The read now runs as two runs of eight
words, the second from the state the first left, and the 500 ns of settled sleep run on their
own at 50 ns steps, so a stop costs at most one short run. The awake runs also take a largest
step of 500 ps in place of 1 ns: each of the four decks tried that stopped at 1 ns finished at
500 ps on its first set, though other decks still stop at it now and then
(``doc/verification.rst``).

Wake held at every level the sleep run left
-------------------------------------------

The first split of the checkerboard handed the sleep run's end to the wake run as an ``.ic`` on
every handed-over node, both nodes of every cell, VDDA, VDDP and the power switch. At ss_cold
Newton failed from that start, gmin stepping and true gmin stepping failed too, and source
stepping found the operating point after 2,012 iterations, about 300 CPU-seconds; the bench
then stopped, since it takes a failed gmin stepping for a failed run. The wake run now starts
from the settled sleep state again, as the sleep run does: the low node of every cell held by
``.ic`` at the pattern the sleep run ended with, the sequencer's registers at their levels, and
VDDA left free. Its operating point at ss_cold takes the same 382 iterations of gmin stepping as
the sleep run's, and at the other corners 6 to 16.

Active current read at too coarse a step
----------------------------------------

The 500 ps step was tried on the active bench too, and its figure moved where no other bench's
did: at tt from 147.79 uA (1 ns step, on its second set) to 151.21 uA, over the 150 uA limit,
and at 250 ps and at ``reltol=1e-4`` with a 200 ps step to 152.11 and 151.17 uA. The bench
averages ``i(vdd)`` over its time points, and at 1 ns those undersample the current's spikes.
The bench keeps the 1 ns step its row has been judged at, and the converged figure stands in
``signoff/pending`` (``active_current_converged``) until the active current is repaired.

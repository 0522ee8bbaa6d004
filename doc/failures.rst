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

Time step too small after a quiet clock
---------------------------------------

The wake and checkerboard runs stopped 2.9 ns after the first clock edge that followed 100 ns
or more with the clock held low ("trouble with node xseq.xn10.net12", a register of the
sequencer). With ``reltol=1e-4`` beside ``method=gear`` both runs complete. The decks that carry
the sequencer set it.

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

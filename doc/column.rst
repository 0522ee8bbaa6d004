Drawn column
============

One column of BUKA is drawn by ``scripts/column_layout.py`` with ``klayout.db`` under the
kit's ordinary logic rules, and ``make layout`` writes it to ``build/layout/column.gds``. The
macro holds 16 copies of it side by side at a 4.29 um pitch, each with its own bitline pair.
Every whole-macro bench reads the extracted column (capacitance only) for all 16 columns, with
the decoder, control, power switch and sequencer as schematics.

.. image:: column_layout.png
   :alt: Drawn column, array at the top and periphery below

Floorplan
---------

The column is 4.29 um wide and 80.76 um tall, 346.5 um2 at its pitch. From the top down it
contains:

.. list-table::
   :header-rows: 1

   * - Part
     - Height
     - Contents
   * - Tie row
     - 0.94 um
     - Substrate ties on both sides, an NWell tie to VDDA in the centre, a Metal3 VSS strap
   * - Array
     - 35.36 um
     - 16 bitcells of 4.29 by 2.21 um, mirrored in pairs
   * - Tie row and well gap
     - 2.39 um
     - The same tie row, mirrored, and a gap that keeps the array's NWell (VDDA) 1.8 um from
       the periphery's (VDDP)
   * - ``precharge``
     - 1.92 um
     - Both precharge devices and the equalizer on one P strip
   * - ``write_driver``
     - 2.95 um
     - Two mirrored pull-down stacks, the data inverter and a substrate tie
   * - ``sense_amp``
     - 37.2 um
     - Isolation, latch, sense-node inverters, output latch, Q stage and the local sense clock

The Metal2 tracks run the full height of the periphery: VSS rails centred on both edges of
the column and shared with the neighbours, BL and BLB 0.31 um inside them, and VDDP in the
centre. The array's VDDA strap takes the centre track above the well gap. PRE_N, WEN, SAE and
ISO_AO are horizontal Metal3 lines across the full width, so they join from column to column.
Each word line is a poly line across the cell, contacted to a Metal1 pin at the left edge of
every cell.

Bitcell
-------

Each half cell has its N strip at the outer edge, with the access device on the bitline side
and the pull-down above it, and its P strip next to the centre line. Both P strips share one
NWell down the middle of the array. The 1.2 um pull-up gate runs along the strip, so it sets
the cell height of 2.21 um. Neighbouring cells above and below are mirror images, so a pair
shares its bitline contacts and its VDDA contacts. The cross-coupling is made with one gate
contacted in the centre gap and reached by the opposite node over its pull-up, and the other
gate contacted beside its own P strip and reached by a Metal1 line over both pull-ups.

Matching in the sense amplifier
-------------------------------

The latch pull-downs, the latch pull-ups and the isolation devices are each drawn as a
cross-quad: both devices are split into two fingers placed on the diagonals of two rows, so
the pair has a common centroid and each finger sees the same diffusion edges. No dummies are
needed because every finger has one outer diffusion edge. The sense-node inverters, the
output latch and the Q stage are drawn as mirror images about the centre track.

Checks
------

``signoff run signoff/column.toml`` runs the kit's KLayout decks (main and maximal) on the
column, LVS by Magic and netgen against ``netlist/column.spice``, and the extraction that the
whole-macro benches simulate. Our own ``scripts/rule_check.py`` measures LU.b and the
wide-metal spacing rules on the same GDS, and ``make check`` fails on any count above zero.
In the CI run of c26d3ef the column had no DRC error, LVS matched, and every count of our own
check was 0. The planted fault of ``signoff/column.toml`` leaves out the tie row above the
array, and our own check then marks 8 pieces of N+ Activ in the top words as over 20 um from
a substrate tie.

Three columns side by side were also checked outside CI, with the kit's decks through a
scratch configuration: no error at the shared edges.

Extraction
----------

Magic extracts the column with capacitance only, and signoff simulates that netlist. The wiring
capacitance of each net below is the sum of the extracted capacitors on it
(``build/extracted/column.spice`` from ``signoff extract signoff/column.toml column`` at commit
c26d3ef), against the estimates that ``netlist/buka.spice`` carried before the column was drawn.
Lines that run across the macro are given for all 16 columns.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate in the schematic
     - Extracted wiring
   * - BL, BLB (each)
     - 14 fF
     - 12.4 fF, 12.3 fF
   * - Word line (16 columns)
     - 14 fF
     - 9.1 fF (0.57 fF a column)
   * - PRE_N (16 columns)
     - 14 fF
     - 14.9 fF
   * - WEN (16 columns)
     - 14 fF
     - 19.5 fF
   * - SAE (16 columns)
     - 14 fF
     - 43.7 fF
   * - ISO_AO (16 columns)
     - 14 fF
     - 71.4 fF

A bitline with the sense nodes attached (isolation on) was also measured outside CI by pulling
10 uA out of BL of the extracted column alone at tt and 1.2 V: 24.5 fF, against 23.7 fF for the
schematic column with its 14 fF estimate. The bitline itself is close to the estimate. The cost
of the drawn column is in the sense amplifier, whose local sense clock sits below the output
stage, so its clock nets run about 25 um (ISO_OFF 8.7 fF, FIRE_B 7.6 fF, FIRE 5.9 fF) and each
sense node carries 3.3 fF.

With the extracted column the read at 1.08 V takes 3.07 ns at ss_cold and 2.40 ns at tt,
against 2.73 and 2.16 ns for the schematic column with its estimated loads, and the active
current at tt is 147.8 against 135.6 uA (CI runs of c26d3ef and d53eaf6). Both come from the
sense amplifier's wiring, not from the bitlines.

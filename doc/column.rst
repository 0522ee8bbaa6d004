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

The column is 4.29 um wide. From the top down it contains:

.. list-table::
   :header-rows: 1

   * - Part
     - Height
     - Contents
   * - Tie row
     - 0.94 um
     - Substrate ties on both sides, an NWell tie to VDDA in the centre
   * - Array
     - 35.36 um
     - 16 bitcells of 4.29 by 2.21 um, mirrored in pairs
   * - Tie row and well gap
     - 2.39 um
     - The array's NWell (VDDA) and the periphery's (VDDP) are 1.8 um apart
   * - ``precharge``
     - PRECHARGE_HEIGHT
     - Both precharge devices and the equalizer on one P strip
   * - ``write_driver``
     - WRITE_HEIGHT
     - Two mirrored pull-down stacks, the data inverter and a substrate tie
   * - ``sense_amp``
     - SENSE_HEIGHT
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

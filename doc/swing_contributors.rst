==============================
Contributors to the swing row
==============================

1. Method
=========

The reset-read residual of the swing bench spreads with mismatch, and the
swing row holds it at 3 sigma of 30 samples at slow_cold. To find where the
spread comes from, the bench's sample decks (as ``signoff sim`` writes them)
were run again with the kit's mismatch switched off (``mm_ok=0``) on every
kit device outside one block, 20 samples for each block. The same deck with
every block on reproduced signoff's first sample exactly, and with every
block off it gave the level without mismatch. The runs were made on the
first landed design (schematic: hold buffer, uncascoded sink, READ of 1/2 um); the
script that edits the decks is a diagnostic outside the project and is not
committed.

2. Results
==========

The table below gives the sigma of OUT at the end of each reset read.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block with mismatch
     - Code 7 (V)
     - Code 15 (V)
     - Share of variance
   * - spot_sink (replica, auxiliary amplifier, master, output)
     - 0.148
     - 0.295
     - 94%
   * - spot_pixel
     - 0.038
     - 0.075
     - 6%
   * - spot_integrator
     - 0.0013
     - 0.004
     - under 0.1%
   * - spot_hold
     - under 0.0001
     - under 0.0001
     - 0
   * - bias, servo, level shifters and bench devices
     - 0.003
     - 0.006
     - under 0.1%
   * - every block (signoff, 30 samples)
     - 0.144
     - 0.288
     -

Within the sink (12 samples each, code 7) the degeneration resistors give
0.090 V (70% of the sink's variance), the replica 0.041 V (15%), the
auxiliary amplifier 0.039 V (13%) and the master and output devices 0.017 V
(2.5%). The resistors of 0.5 um width are therefore the first lever: the
same resistance at 2 um width and four times the length has a quarter of
their mismatch. A replica of four repeated pixels mirrored 4:1 and a larger
auxiliary mirror come next.

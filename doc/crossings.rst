.. ----------------------------------------------------------------------------
.. crossings.rst    block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

========================================
patchwell-sram at the crossings
========================================

1. Conditions
=============

patchwell-sram is specified from 0.55 to 0.65 V and from 0 to 70 C. The
sign-off corners pair slow process with cold and low supply, and fast process
with hot and high supply. The crossings below are the combinations that those
corners leave out: slow or skewed process when cold, fast process when hot at
low supply, fast process when cold at high supply, and the poly well feeds at
the far end of their spread against transistors of the opposite speed. Each
block's shortest bench was run once at each crossing from
``records/crossings.toml``, which is a record and not a sign-off
configuration.

The crossing corners are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 44

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Poly resistors and capacitors
   * - ss_cold
     - ss
     - 0.55
     - 0
     - nominal
   * - sf_cold
     - sf
     - 0.55
     - 0
     - nominal
   * - fs_cold
     - fs
     - 0.55
     - 0
     - nominal
   * - ff_hot_low
     - ff
     - 0.55
     - 70
     - nominal
   * - sf_hot
     - sf
     - 0.55
     - 70
     - nominal
   * - ff_cold_high
     - ff
     - 0.65
     - 0
     - nominal
   * - ff_res_high
     - ff
     - 0.65
     - 70
     - high
   * - ss_res_low
     - ss
     - 0.55
     - 0
     - low

The sa, tile and column runs were made on the netlists of commit c277d64, in which
the n-well of the decoder's XPS was fed from N0 through 44 kohm. That feed was
removed after the ff_cold_high runs (section 8), and only those two runs were
made again. The cell contains no poly resistor, so its benches ran at the
first six corners only. Every other bench ran at all eight. The figures are held against
the limits of the sign-off rows, although those rows bind only at their own
corners.

2. Bit cell
===========

The cell benches ran with 50 mismatch samples a corner at the supply of each
corner on the schematic cell (``signoff sim -j 2 records/crossings.toml snm
iread wm``, run folder ``build/work/me/cross_cell``, record
``doc/records/crossings_cell.txt``). Hold SNM and write margin are the least
of the 50 samples, and the read split is the mean less three sigma.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Hold SNM (mV), at least 50
     - Read split (mV), at least 50
     - Write margin (mV), at least 60 (stretch)
   * - ss_cold
     - 210.1
     - 210.5
     - 241.9
   * - sf_cold
     - 161.2
     - 560.1
     - 174.1
   * - fs_cold
     - 101.2
     - 118.5
     - 244.4
   * - ff_hot_low
     - 160.4
     - 545.1
     - 290.9
   * - sf_hot
     - 172.8
     - 544.5
     - 178.0
   * - ff_cold_high
     - 229.8
     - 657.7
     - 344.0

The cell meets every row at every crossing. Its least margins sit at fs_cold
(hold SNM and read split) and sf_cold (write margin).

3. Sense amplifier
==================

The ``sa`` bench ramps the input across clocked decisions with 40 mismatch
samples a corner on the schematic amplifier (run folder
``build/work/crossings/sa_latch``). The sa_offset row (sigma at most 12 mV)
binds at typical only.

.. list-table::
   :header-rows: 1
   :widths: 22 26 22 30

   * - Corner
     - Offset sigma (mV), at most 12
     - Mean offset (mV)
     - Least to greatest (mV)
   * - ss_cold
     - 8.41
     - -0.54
     - -21.9 to 14.9
   * - sf_cold
     - 14.28
     - 1.89
     - -29.9 to 48.9
   * - fs_cold
     - 9.32
     - -1.00
     - -22.9 to 15.4
   * - ff_hot_low
     - 13.15
     - -2.03
     - -33.9 to 22.4
   * - sf_hot
     - 13.09
     - -2.47
     - -34.9 to 19.9
   * - ff_cold_high
     - 13.24
     - -2.16
     - -34.9 to 21.4
   * - ff_res_high
     - 15.14
     - -2.52
     - -39.4 to 26.4
   * - ss_res_low
     - 8.24
     - -0.56
     - -21.4 to 14.4

The offset sigma exceeds 12 mV at 5 of the 8 crossings, every one with fast
NMOS: sf_cold (14.3 mV), ff_hot_low (13.1 mV), sf_hot (13.1 mV), ff_cold_high
(13.2 mV), ff_res_high (15.1 mV). It stays at 8.2 to 9.3 mV with slow NMOS.
The least read split at the crossings is 118.5 mV (fs_cold, where the sigma is
9.3 mV), and the fast-NMOS crossings give splits above 540 mV, so no read at
these corners rests on the larger sigma. The row itself is not affected,
because it binds at typical.

4. Output latch
===============

The ``latch`` bench reads a 1 and a 0 from one schematic column and idles 1 us
and 2 us after them with the read phases of the final sequencer (``signoff sim -j 2
records/crossings.toml latch``, run folder ``build/work/me/cross_latch``). Q up and Q
down are counted from SAE at VDD/2.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 24 18

   * - Corner
     - Q up (ns)
     - Q down (ns)
     - Q drift (mV), at most 5
     - Wrong reads, 0
   * - ss_cold
     - 12.29
     - 12.78
     - 0.18
     - 0
   * - sf_cold
     - 12.93
     - 7.92
     - 0.67
     - 0
   * - fs_cold
     - 9.13
     - 12.43
     - 0.55
     - 0
   * - ff_hot_low
     - 4.26
     - 4.30
     - 0.50
     - 0
   * - sf_hot
     - 6.52
     - 4.85
     - 0.14
     - 0
   * - ff_cold_high
     - 2.87
     - 2.64
     - 0.01
     - 0
   * - ff_res_high
     - 2.68
     - 2.36
     - 0.22
     - 0
   * - ss_res_low
     - 11.89
     - 12.34
     - 0.17
     - 0

The latch reads correctly and holds Q within 0.67 mV of its rail at every
crossing.

5. Tile
=======

The ``tile`` bench writes a checkerboard and its complement through the
extracted tile with the schematic decoder and columns, and reads each back, 32
bits in all (run folder ``build/work/crossings/tile_column``).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Corner
     - Bit errors, 0
   * - ss_cold
     - 0
   * - sf_cold
     - 0
   * - fs_cold
     - 0
   * - ff_hot_low
     - 0
   * - sf_hot
     - 0
   * - ff_cold_high
     - 0 (after the mend below; the first run aborted)
   * - ff_res_high
     - 0
   * - ss_res_low
     - 0

The tile reads the pattern without error at every crossing. At ff_cold_high
the first run stopped at 214 ns with a time step too small at the n-well of
XPS in the decoder (node xdecoder.xrow0.n0w). That n-well was fed from N0
through 44 kohm. With XPS's body tied to N0 again the run completes with no
error (``signoff sim -j 2 records/crossings.toml tile column --corner
ff_cold_high``, run folder ``build/work/me/cross_ffch``).

6. Column
=========

The ``column`` bench runs the sequencer, the full decoder, the extracted tile
at the far end of rows 0 to 3 and four columns of periphery, writes a row and
its neighbour with complementary words and reads both (run folder
``build/work/crossings/tile_column``). The rest of the array is schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 14 16

   * - Corner
     - Wrong bits, 0
     - Read access (ns), at most 60
     - Write time (ns), at most 30
     - Least split at SAE (mV)
     - WL left (mV), at most 30
     - WL at 90 % after h1 (ns)
   * - ss_cold
     - 0
     - 53.431
     - 25.499
     - 211.19
     - 0.00
     - 8.13
   * - sf_cold
     - 0
     - 52.220
     - 28.594
     - 540.31
     - 0.00
     - 7.16
   * - fs_cold
     - 0
     - 53.116
     - 19.064
     - 125.20
     - 0.00
     - 5.46
   * - ff_hot_low
     - 0
     - 43.637
     - 8.560
     - 513.83
     - 0.01
     - 3.06
   * - sf_hot
     - 0
     - 45.295
     - 13.955
     - 533.58
     - 0.00
     - 4.37
   * - ff_cold_high
     - 0
     - 41.574
     - 5.329
     - 647.70
     - 0.00
     - 2.40
   * - ff_res_high
     - 0
     - 41.492
     - 5.512
     - 601.51
     - 0.00
     - 2.39
   * - ss_res_low
     - 0
     - 53.000
     - 25.215
     - 212.54
     - 0.00
     - 8.02

The column reads every bit and meets read access and write time at every
crossing. The slowest write is at sf_cold (28.6 ns against 30 ns), 1.4 ns
inside the limit. At ff_cold_high the first run stopped at 214 ns at the
n-well of XPS in the selected row (node xdecoder.xrow1.n0w), as in the tile
bench. The figures in the table are from the run after the mend (run folder
``build/work/me/cross_ffch``), and the case is kept as the own row
``column_read_cold_ff`` of ``signoff/sram.toml``.

7. Forward body bias beyond the models' fit
===========================================

The kit's MOS models are fitted up to about 0.3 V of forward body bias, and
the cell, the decoder's DTMOS, the sense amplifier and the write driver run
their bodies at up to the full supply. The what-if patch
``tests/whatif/forward_bias_limit.patch`` takes every such body, NMOS and
PMOS, from a behavioural source that stops 0.3 V beyond its source rail. The
column and tile benches ran at the ss and fs corners of the sign-off
configurations (0 C, 0.55 V, poly high) on an unpatched and a patched copy,
all on schematic netlists because the extracted tile does not carry the patch
(run folders ``build/work/crossings/r6_*``, record
``doc/records/forward_bias_limit.txt``).

.. list-table::
   :header-rows: 1
   :widths: 18 16 11 13 13 13 16

   * - Corner
     - Body bias
     - Column wrong bits
     - Read access (ns)
     - Write time (ns)
     - Least split at SAE (mV)
     - Tile bit errors
   * - ss, 0 C, 0.55 V
     - model
     - 0
     - 53.604
     - 21.919
     - 219.71
     - 0
   * - ss, 0 C, 0.55 V
     - limited to 0.3 V
     - 0
     - 57.610
     - 48.429
     - 183.10
     - 0
   * - fs, 0 C, 0.55 V
     - model
     - 0
     - 53.148
     - 17.456
     - 138.14
     - 0
   * - fs, 0 C, 0.55 V
     - limited to 0.3 V
     - 8
     - none
     - none
     - -123.99
     - 16

With the bias limited, the write at ss takes 48.4 ns against 21.9 ns and
misses the 30 ns write time, while read access grows from 53.6 to 57.6 ns. At
fs no write completes. The access stack of MN5 and MN3 with its body held to
0.3 V cannot pull the high node past the pull-up within the write window, so
both benches read back the old data. The write at slow NMOS therefore rests on
the models' extrapolated forward-bias region, and its figures must be read
with that caveat. The MOS's own drain and source junctions move with the body
terminal in this what-if, so the word lines carry less junction charge than in
the design (WL reaches 90 % 0.9 ns earlier at ss), and the limit is taken
against the rail rather than each device's source.

8. Misses at the crossings
==========================

The cases where a block stopped or missed a row at the crossings are listed
below, with their figures and what was done.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Block and bench
     - Corner
     - Figure
   * - rowdec, tile and column
     - ff_cold_high (ff, 0 C, 0.65 V)
     - transient aborted at 214 ns (tile 214.048 ns, column 214.045 ns), time step 1.25e-21 s, at the XPS n-well N0W fed from N0 through 44 kohm. Mended: the feed is gone and XPS's body is N0; tile and column then pass (0 errors, 41.6 ns read access, 5.3 ns write). Kept as the row column_read_cold_ff
   * - sense_amp, sa
     - sf_cold, ff_hot_low, sf_hot, ff_cold_high, ff_res_high
     - offset sigma 14.3, 13.1, 13.1, 13.2 and 15.1 mV against 12 mV (the row binds at tt). Not mended and listed here and in the README: the split at these corners is above 540 mV, so no read there rests on the larger sigma
   * - cell10t, column (what-if)
     - fs, 0 C, 0.55 V, forward body bias limited to 0.3 V
     - no write completes, 8 wrong bits in the column and 16 of 32 in the tile
   * - cell10t, column (what-if)
     - ss, 0 C, 0.55 V, forward body bias limited to 0.3 V
     - write time 48.4 ns against 30 ns


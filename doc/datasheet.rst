.. ----------------------------------------------------------------------------
.. datasheet.rst    patchwell-sram 256-bit near-threshold SRAM macro
.. ----------------------------------------------------------------------------

=====================================================
patchwell-sram 16 x 16 near-threshold SRAM macro
=====================================================

1. Description
==============

patchwell-sram is a 256-bit SRAM macro (16 words of 16 bits) on SKY130 for
the always-on buffer of a sensor node. The array runs from one 0.55 to 0.65 V
rail (VDD) over 0 to 70 C and reads or writes one word every 200 ns (5 MHz).
Its hold current is 0.77 uA at fast process, 70 C and 0.65 V, against a limit
of 3 uA.

The bit cell is the differential 10T cell with dynamically swapped body bias.
The cross-coupled NMOS of a row sit in a p-well tied to the write word line
WWL inside a deep n-well at VDD, and the pull-up n-well of the row is tied to
WWLB. Both halves of the latch therefore gain a forward body bias only while
their row is written, and are back at zero body bias in hold. A read asserts
WL alone and discharges a bitline through the storage-gated read driver, so
the storage nodes stay decoupled and the read margin equals the hold margin.

The periphery is a static 4-to-16 NAND row decoder with WL, WWL and WWLB
drivers, a PMOS precharge and equalizer, an NMOS write driver and a
StrongARM sense amplifier with an output latch in each column. The
decoder's 16 NAND4 gates sit in one block at its foot, where the 1.8 V
address lines end, and each row's select runs up to its drivers at VDD
level. The access sequencer (``rtl/seq.sv``) runs on the 1.8 V digital rail
(VDIG). It turns a 40 MHz clock into the precharge, word-line, write and
sense phases. Each of
the 50 lines into the macro (A, D and the five enables, each with its
complement) is driven by its own kit ``inv_1`` cell from the sequencer's
logic, which forms both polarities, and the power figures hold for that
arrangement. ``rtl/seq.sv`` gives the 25 true lines, and their complements
are formed in logic beside it, as in the benches' harness
(``benches/seq_harness.inc``).

The blocks and the signals between them are shown below.

::

    CLK RST_N CS WE A[3:0] D[15:0]              (VDIG, 1.8 V)
      |
    +-v--------------------+  A_Q and complements, WLENB
    | sequencer seq.sv     |-------------------------------------+
    | inv_1 output cells   |                                     |
    +----------+-----------+                                     v
               | D_Q PRE_B WDEN SAE WLEN WWLEN             +-----------+
               v (each with its complement)                | rowdec    |
    +----------------------+  WLEN and WWLEN rails (VDD)   | NAND4 and |
    | ctrl_buffers         |------------------------------>| 3 drivers |
    +----------+-----------+                               +-----+-----+
               | D[15:0] PRE_B WDEN SAE          WL WWL WWLB     | x 16 rows
               |                                                 v
               |                                 +-------------------------+
               |                                 | 16 x 16 cell10t         |
               |                                 | with cell10t_wells      |
               |                                 +------------+------------+
               v                                     BL[15:0] | BLB[15:0]
      precharge -- write_driver -- sense_amp + latch, x 16 <--+
                                        |
                                        +--> Q[15:0] (VDD)

2. Pins
=======

The pins of the macro with its sequencer are listed in this table. Inputs are
sampled at the rising edge of CLK that starts an access.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - CLK
     - input
     - VDIG
     - 40 MHz clock, 45 to 55 % duty cycle, both edges used. It may stop
       while the macro is idle.
   * - RST_N
     - input
     - VDIG
     - Asynchronous reset, active low. Every sequencer output goes to its
       idle value at once.
   * - CS
     - input
     - VDIG
     - Chip select. An access starts at a rising edge that sees CS high.
   * - WE
     - input
     - VDIG
     - Write enable, high for a write
   * - A[3:0]
     - input
     - VDIG
     - Word address
   * - D[15:0]
     - input
     - VDIG
     - Write data
   * - Q[15:0]
     - output
     - VDD
     - Read data. Q is held by the output latch until the next read. The
       read-access and power figures hold with 5 fF on each Q (the traffic
       bench adds one ``inv_1`` input). A heavier load must be buffered by a
       gate on VDD next to the macro.
   * - VDD
     - supply
     -
     - Array and periphery supply, 0.55 to 0.65 V. The deep n-wells and
       their rings are tied to it.
   * - VDIG
     - supply
     -
     - 1.8 V supply of the sequencer and its output cells. Each of the 50
       lines into the macro is driven by its own ``inv_1`` from the
       sequencer's logic, which forms both polarities, and the power figures
       hold for that arrangement.
   * - VSS
     - ground
     -
     - Ground and substrate

3. Operation
============

3.1 Access
----------

An access takes 16 half-ticks of 12.5 ns (h0 to h15) after the rising clock
edge h0 that captures CS, WE, A and D. The capture registers hold the address
and data as A_Q and D_Q for the whole access, so the previous row is
deselected before any word line opens. With CS held high, the next access is
captured at h16, 200 ns after the first. Precharge is released at h0 and
restored at h7, which leaves the bitlines 112.5 ns to recover.

The phase plan of a read and a write is given in this table.

.. list-table::
   :header-rows: 1
   :widths: 14 14 36 36

   * - Half-tick
     - Time (ns)
     - Read
     - Write
   * - h0, rising
     - 0
     - capture, PRE_B high (precharge off)
     - capture, PRE_B high
   * - h1, falling
     - 12.5
     - WLEN high
     - WLEN, WWLEN and WDEN high
   * - h3, falling
     - 37.5
     - WLEN low, SAE high
     -
   * - h5, falling
     - 62.5
     - SAE low
     - WLEN and WWLEN low
   * - h6, rising
     - 75
     -
     - WDEN low
   * - h7, falling
     - 87.5
     - PRE_B low (precharge on)
     - PRE_B low

The read word line closes at the edge that raises SAE, because the amplifier
samples the split at that edge and a longer word line would only discharge
the bitlines further. Q settles about 16 ns after SAE at slow process, 0 C
and 0.55 V.

3.2 Waveforms
-------------

The read of row 1 below comes from the column bench at ss, 0 C and 0.55 V,
in which rows 0 to 3 of columns 12 to 15 are the extracted tile. BLB12
discharges through the cell from WL at h1 until SAE at h3, and Q12 crosses
VDD/2 53.9 ns after the capture edge.

.. image:: plot_read_ss.png

The write of row 1 from the same run is shown below. WWL and WL rise after
h1, the write driver holds BLB12 low, and the cell's low node reaches 90 % of
VDD 25.3 ns after WWL.

.. image:: plot_write_ss.png

At the end of each phase WL and WWL are cleared by an NMOS with the 1.8 V
WLENB on its gate, so they are below 2 mV at SAE
plus 5 ns and at each precharge opening (design review finding E6).

4. Electrical characteristics
=============================

Every figure below comes from ``signoff run signoff/sram.toml`` or
``signoff run signoff/tile.toml`` in the ``.ci/run`` of commit 2b3829e on a clean
clone, unless its row names another run. The corners are tt (0.60 V, 27 C),
ss (0.55 V, 0 C), ff (0.65 V, 70 C), sf (fast NMOS, slow PMOS, 0.55 V, 70 C)
and fs (slow NMOS, fast PMOS, 0.55 V, 0 C). The source says whether a figure
comes from the schematic, the extracted tile in the column bench, the model,
the logic in Icarus or the routed sequencer.

The rows of the specification are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 16 30 10 16 10 10 8

   * - Row
     - Condition
     - Limit
     - Figure
     - Corner
     - Source
     - Bench
   * - ``pattern_typical``
     - Checkerboard and distinct words to 16 words, read back, bit errors
     - 0
     - 0
     - tt
     - schematic
     - ``macro``
   * - ``pattern``
     - As above, every corner
     - 0
     - 0 at each corner
     - tt ss ff sf fs
     - schematic
     - ``macro``
   * - ``read_access``
     - Clock edge to valid Q
     - 60 ns max
     - 53.9 ns
     - ss
     - extracted tile
     - ``column``
   * - ``write_time``
     - WWL at VDD/2 to the low node at 0.9 VDD
     - 30 ns max
     - 25.3 ns
     - ss
     - extracted tile
     - ``column``
   * - ``hold_current``
     - Macro hold current, VDD rail, clock stopped
     - 3 uA max
     - 0.77 uA
     - ff
     - schematic
     - ``hold``
   * - ``hold_snm``
     - Hold noise margin, least of 50 samples, 0.55 V
     - 50 mV min
     - 101.2 mV (fs)
     - every corner
     - schematic
     - ``snm``
   * - ``sa_offset``
     - Sense amplifier offset sigma, 40 samples
     - 12 mV max
     - 11.1 mV
     - tt
     - schematic
     - ``sa``
   * - ``power``
     - Reads and writes alternating at 5 MHz as W0 R1 W1 R0 W2 R3 W3 R2
       (0xAAAA, 0x5555), VDD plus the 1.8 V output cells
     - 12 uW max
     - 11.37 uW
     - tt
     - schematic
     - ``power``
   * - ``model_read``
     - Model read access against the transistors
     - 15 % max
     - 1.10 % at most (sf); 0.50 to 1.10 % at the five corners
     - every corner
     - model against extracted tile
     - ``model``
   * - ``seq_bench``
     - Sequencer bench around the model, failed checks
     - 0
     - 0 of 68218 checks
     - once
     - logic in Icarus
     - ``seq``
   * - ``seq_reset``
     - Unknown outputs after reset
     - 0
     - 0 of 5040 samples
     - once
     - logic in Icarus
     - ``seq``
   * - ``flow_violations``
     - Routing violations of the stock flow
     - 0
     - 0
     - slow and fast Liberty
     - routed sequencer
     - ``flow``
   * - ``flow_setup``
     - Worst setup slack, slow and fast, 5 % derate
     - 0 ns min
     - 1.088 ns (slow)
     - slow and fast Liberty
     - routed sequencer
     - ``flow``
   * - ``flow_hold``
     - Worst hold slack, slow and fast, 5 % derate
     - 0 ns min
     - 0.303 ns (fast)
     - slow and fast Liberty
     - routed sequencer
     - ``flow``
   * - ``write_margin`` (stretch)
     - Write margin, least of 50 samples
     - 60 mV min
     - 241.9 mV
     - ss
     - schematic
     - ``wm``
   * - ``retention`` (stretch)
     - Flipped bits at 0.45 V
     - 0
     - 0 at each corner
     - every corner
     - schematic
     - ``retention``

The design adds the rows below to the specification's.

.. list-table::
   :header-rows: 1
   :widths: 16 30 10 16 10 10 8

   * - Row
     - Condition
     - Limit
     - Figure
     - Corner
     - Source
     - Bench
   * - ``read_split``
     - Bitline split after 18 ns on the column's load, mean less 3 sigma of
       50 samples
     - 50 mV min
     - 159.1 mV (ss), 79.2 mV (fs)
     - ss fs
     - schematic
     - ``iread``
   * - ``read_split_column``
     - Least split toward the stored bit at SAE in the column bench
     - 72 mV min
     - 199.0 mV (ss), 121.5 mV (fs)
     - ss fs
     - extracted tile
     - ``column``
   * - ``power_traffic``
     - As ``power``, with a new row at every access (W0 R15 W1 R0 ... W15
       R14 R15 over the checkerboard), every write flipping its cells and
       every read but the second flipping Q
     - 12 uW max
     - 11.73 uW
     - tt
     - schematic
     - ``traffic``
   * - ``traffic_read``
     - Wrong bits of the traffic run
     - 0
     - 0
     - tt
     - schematic
     - ``traffic``
   * - ``hold_data``
     - Cells lost in the hold run
     - 0
     - 0
     - ff
     - schematic
     - ``hold``
   * - ``column_read``
     - Wrong bits in the column bench
     - 0
     - 0
     - ss
     - extracted tile
     - ``column``
   * - ``read_access_cold_sf``
     - Read access at sf, 0 C
     - 60 ns max
     - 52.0 ns
     - sf, 0 C
     - extracted tile
     - ``column``
   * - ``column_read_cold_ff``
     - Wrong bits at ff, 0 C
     - 0
     - 0
     - ff, 0 C
     - extracted tile
     - ``column``
   * - ``write_time_cold_sf``
     - Write time at sf, 0 C
     - 30 ns max
     - 29.4 ns
     - sf, 0 C
     - extracted tile
     - ``column``
   * - ``write_time_body_limited``
     - Write time with forward body bias held to 0.3 V (NMOS) and 0.1 V
       (PMOS), on the pending list (section 7)
     - 30 ns max
     - missed: 58.1 ns (ss), 68.2 ns (fs)
     - ss fs
     - schematic
     - ``limited``
   * - ``word_line_left``
     - Highest WL or WWL at each capture, at SAE plus 5 ns and at each
       fall of PRE_B
     - 30 mV max
     - 1.2 mV
     - ss
     - extracted tile
     - ``column``
   * - ``word_line_left_cold_sf``
     - As above at sf, 0 C
     - 30 mV max
     - 0.6 mV
     - sf, 0 C
     - extracted tile
     - ``column``
   * - ``latch_drift``
     - Q from its rail through idles of 1 and 2 us
     - 5 mV max
     - 0.55 mV (fs)
     - every corner
     - schematic
     - ``latch``
   * - ``latch_read``
     - Wrong reads of the latch bench
     - 0
     - 0
     - every corner
     - schematic
     - ``latch``
   * - ``tile_pattern``
     - Tile alone, bit errors
     - 0
     - 0 at each corner
     - every corner
     - extracted tile
     - ``tile``

The hold butterfly of one cell at fs, 0.55 V, where the least noise margin
over mismatch was found, is shown below without mismatch.

.. image:: plot_butterfly.png

The offsets of the 40 mismatch samples of the sense amplifier at tt are
shown below.

.. image:: plot_offset.png


5. Model
========

The real-number model ``model/sram16x16.sv`` stands for the analog top
``sram16x16`` in logic simulation. It takes the sequencer's pins, stores 16
words, and writes D_Q into the addressed word while WLEN, WWLEN and WDEN are
high. A read gives Q at

.. math::

   t_Q = t_{SAE} + t_0 + \tau \ln\frac{V_{swing}}{\Delta V}, \qquad
   \Delta V = \min\left(\frac{I_{read}\,(t_{SAE} - t_{WL})}{C_{BL}}, V_{DD}\right)

where :math:`t_{WL}` is the WLEN pin edge plus the sequencer's line delay and
the word line's delay, and :math:`t_{SAE}` the SAE pin edge plus the line
delay and the SAE buffer delay. A split below the least split that the sense
run resolved drives Q unknown. The hold current is the sum of the blocks'
idle currents,

.. math::

   I_{hold} = 256\,I_{cell} + I_{rowdec} + I_{ctrl} + 16\,(I_{precharge} + I_{write} + I_{sense})

Every parameter is a real parameter of the module with its unit in its name,
and the model stops at time 0 if one is left unset. The ``model`` bench
(``model/bench.py``) takes each of them from a block run at the corner, through
the corner's models and the netlists that sign-off hands it, as listed in this
table.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Parameter
     - Deck
     - Block run
   * - ``I_READ_NA``
     - ``benches/model/cell.sp``
     - one cell with its wells view, WL at VDD, bitline held at VDD
   * - ``CELL_HOLD_NA``
     - ``benches/model/cell.sp``
     - one cell idle, from a transient
   * - ``C_BL_FF``
     - ``benches/model/bitline.sp``
     - a bitline with 16 cells, precharge, write driver and sense amplifier
   * - ``WL_DELAY_NS``
     - ``benches/model/word_line.sp``
     - the 1.8 V WLEN line through ``ctrl_buffers`` and ``rowdec`` to WL at
       VDD/2 at the far cell of a loaded row
   * - ``LINE_DELAY_NS``
     - ``benches/model/sense.sp``
     - the bridge delays of ``benches/seq_harness.inc`` plus the ``inv_1``
       output cell, from its input to the 1.8 V line
   * - ``SAE_DELAY_NS``, ``SENSE_T0_NS``, ``SENSE_TAU_NS``,
       ``SPLIT_MIN_MV``
     - ``benches/model/sense.sp``
     - the 1.8 V SAE line into 16 amplifiers, each with its own split from
       0.05 to 0.85 VDD, fitted to the regeneration law with
       ``SENSE_SWING_MV`` at VDD
   * - ``ROWDEC_IDLE_NA``, ``CTRL_BUFFERS_IDLE_NA``, ``PRECHARGE_IDLE_NA``,
       ``WRITE_DRIVER_IDLE_NA``, ``SENSE_AMP_IDLE_NA``
     - ``benches/model/idle.sp``
     - each block alone at its idle bias, from a transient

The bench then runs the model with ``rtl/seq.sv`` in Icarus on the column
bench's clock edges, and runs its own copy of the column bench (the extracted
tile) and of the hold bench at the same corner as the transistor reference.
Its agreement at each corner is given in this table (``model`` bench, CI run).

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 12 15 15 18

   * - Corner
     - Model read (ns)
     - Transistor read (ns)
     - Error (%)
     - Model split (mV)
     - Transistor split (mV)
     - Hold, model and transistors (uA)
   * - tt
     - 43.713
     - 44.062
     - 0.793
     - 600 (VDD)
     - 595.2
     - 0.008878, 0.008879
   * - ss
     - 53.607
     - 53.874
     - 0.496
     - 202.0
     - 199.0
     - 0.002950, 0.002950
   * - ff
     - 41.002
     - 41.393
     - 0.946
     - 650 (VDD)
     - 602.4
     - 0.765355, 0.765363
   * - sf
     - 44.728
     - 45.224
     - 1.096
     - 550 (VDD)
     - 535.1
     - 0.039049, 0.039049
   * - fs
     - 53.212
     - 53.527
     - 0.589
     - 138.0
     - 121.5
     - 0.096975, 0.096975

The read access of the model differs from the transistors' by at most
1.10 %. The model's split reads high at fs (138 against 122 mV), because its
read current is taken from the schematic cell while the reference reads the
extracted tile. The amplifier's delay hardly depends on the split
(:math:`\tau` of 0.12 to 0.34 ns), so the error does not reach the access
time. The hold sums agree with the full macro within 0.02 %, because each
block is run at exactly the bias that it has in the idle macro.


6. Sequencer and supply figures
===============================

The sequencer ``rtl/seq.sv`` goes through the kit's stock OpenROAD flow on
sky130hd (``flow/run.py``, the ``flow`` bench), with its clock at 40 MHz on
both edges, repaired and judged at the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty corners with a 5 % derate. The routed block is
summarised in this table (``flow`` bench, CI run).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Condition
   * - Routing violations (DRC and antenna)
     - 0
     - final route
   * - Setup slack
     - 1.088 ns, 2.848 ns
     - slow, fast
   * - Hold slack
     - 0.975 ns, 0.303 ns
     - slow, fast
   * - Standard-cell area
     - 2243.4 um\ :sup:`2`
     - 122 cells after synthesis, 35 flip-flops
   * - Core area
     - 4000.1 um\ :sup:`2`
     - 40 % utilisation
   * - Flow run time
     - 1.0 min
     - two threads

The power of the whole buffer on both rails is given below. The macro's
figures are from the ``power`` and ``hold`` benches (schematic) and the
sequencer's from the routed netlist with the activity of an Icarus run of
the same access pattern (typical Liberty, 25 C, 1.8 V). An always-on buffer
idles most of its life, so the idle figures are given both with the clock
stopped and with it running.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - State
     - Macro, VDD
     - Macro's 1.8 V output cells
     - Sequencer, VDIG
   * - Accesses at 5 MHz, tt (``power`` pattern)
     - 9.76 uW
     - 1.61 uW
     - 135.4 uW (117.6 uW with gate-level activity)
   * - Accesses at 5 MHz, a new row at every access, tt (``traffic``)
     - 9.91 uW
     - 1.81 uW
     - not run
   * - Idle, clock running, CS low, tt
     - hold figure below
     - hold figure below
     - 93.7 uW
   * - Hold, clock stopped, ff, 70 C, 0.65 V
     - 0.77 uA (0.50 uW)
     - 0.76 nA
     - leakage 3.11 uW at ff, 100 C, 1.95 V and 2.1 nW at ff, -40 C, 1.95 V
   * - Hold, clock stopped, tt, 27 C, 0.60 V
     - 0.0089 uA (``model`` bench reference)
     - not run
     - not characterised

The sequencer's clock dominates. With the clock running and CS low it
draws 93.7 uW, almost 200 times the macro's hold power at ff and 70 C,
because its 35 flip-flops are clocked at every edge. The clock must therefore be
stopped while the macro idles, which the sequencer allows (section 2). The
sequencer's leakage at the fast, hot corner of the kit's Liberty (ff, 100 C,
1.95 V) is 3.11 uW. The kit has no Liberty at 70 C, so its share of the hold
current at the macro's hold condition is below that figure and is not
stated more closely.

The macro's hold current over temperature at ff and 0.65 V is shown below
(``make hold-record``, schematic). It rises from 0.019 uA at 0 C to 0.77 uA at
70 C, and the 256 cells carry 0.44 uA of the 0.77 uA.

.. image:: plot_hold_temperature.png

The power with alternating writes and reads at every corner is shown below
(``make power-record``, schematic). Only tt is held to the 12 uW limit. At ff,
70 C and 0.65 V the forward-biased wells of the written row carry most of
the 29.1 uW.

.. image:: plot_power.png


7. Forward body bias
====================

The cell's write rests on forward body bias. While a row is written, WWL
raises the row's p-well to VDD and WWLB lowers its n-well to 0 V, so the
pull-down and pull-up devices of that row see a forward body bias of 0.55 to
0.65 V. The kit's MOS models are fitted up to about 0.3 V, so the figures of
the write (write time, write margin) and the forward well currents in the
power figure rest on extrapolated models.

The kit's device documentation (SKY130 PDK, Device details, the 1.8 V NMOS
and PMOS FETs) gives the models a valid forward body bias of 0.3 V for the
NMOS and 0.1 V for the PMOS. The ``limited`` bench holds one column whose
cells, write driver and sense amplifier are copies typed out of the product
netlists by ``benches/body_limited.py``, with every forward-biased body held
to those limits. Its row ``write_time_body_limited`` (at most 30 ns at ss and
at fs, 0 C) is not met and stays on the pending list, as the table below
shows (schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Figure
     - Corner
     - Bodies as the models give
     - Bodies limited
   * - Write time
     - ss
     - 25.3 ns (extracted tile, ``column``)
     - 58.1 ns (``limited``)
   * - Write time
     - fs, 0 C
     - 18.6 ns (extracted tile, ``column``)
     - 68.2 ns (``limited``)
   * - Read access, clock edge to Q
     - ss
     - 53.9 ns (extracted tile, ``column``)
     - 59.0 ns (``limited``)
   * - Read access, clock edge to Q
     - fs, 0 C
     - 53.6 ns (extracted tile, ``column``)
     - 53.1 ns (``limited``)

The write therefore depends on forward body bias beyond the models' range.
Within that range the rising storage node climbs on its 0.42/0.75 pull-up
alone, and at fs the write stack pulls the high node down slowly against it.
Three sizings that met 30 ns on the limited bench cost 31 to 41 mV of hold
noise margin at fs or 0.9 to 1.9 uW at tt (``doc/records/write_body_limit.txt``),
so the netlists keep the signed-off sizes. The read also depends on it,
because the amplifier's latch resolves on its forward-biased p-well: with the
bodies limited a read at ss takes 59.0 ns against 60 ns, leaving no room for
an output stage. Silicon must confirm both before the write time and the read
access are relied on.

The forward junctions also carry current. At ff, 70 C and 0.65 V a written
row draws 35.7 uA into its WWL p-wells, 32.3 uA into its WL p-wells and
5.0 uA into its n-well, and the decoder's PNP 8.1 uA (``make forward``,
schematic). The unselected row beside it draws at most 22 nA.

8. Layout and plot sources
==========================

The 4 x 4 tile drawn by ``layout/tile4x4.py`` is shown below
(``make layout-png``). It passes DRC and LVS (162 devices, 22 ports) and
measures 17.95 x 53.89 um, with the cell at 3.10 x 12.985 um.

.. image:: tile4x4.png

Every plot of this datasheet is written by a committed script from a named
run, as listed in this table. ``make plots`` repeats the runs and the plots.

.. list-table::
   :header-rows: 1
   :widths: 28 20 52

   * - Plot
     - Source
     - Run
   * - ``plot_read_ss.png``, ``plot_write_ss.png``
     - extracted tile
     - ``signoff sim signoff/sram.toml column --corner ss``, folder
       ``build/plots/column``
   * - ``plot_butterfly.png``
     - schematic
     - ``signoff sim signoff/sram.toml snm --corner fs --samples 0``, folder
       ``build/plots/snm``
   * - ``plot_offset.png``
     - schematic
     - ``signoff sim signoff/sram.toml sa --corner tt --samples 40``, folder
       ``build/plots/sa``
   * - ``plot_hold_temperature.png``
     - schematic
     - record ``doc/records/hold.txt`` of ``make hold-record``
   * - ``plot_power.png``
     - schematic
     - record ``doc/records/power.txt`` of ``make power-record``
   * - ``tile4x4.png``
     - layout
     - ``layout/plot_tile.py`` on the GDS of ``layout/tile4x4.py``


9. Limitations
==============

The macro as it stands has the limitations below. Each is written down
with the run that shows it.

* The write rests on forward body bias of 0.55 to 0.65 V, beyond the 0.3 V
  (NMOS) and 0.1 V (PMOS) within which the kit's MOS models are valid
  (section 7). With the bodies held to those limits a write takes 58.1 ns at
  ss and 68.2 ns at fs, 0 C, against 30 ns, and a read at ss 59.0 ns.
* The sense amplifier's offset sigma is 13.1 to 15.1 mV at five crossings
  with fast NMOS outside the sign-off corners, against the specification's
  12 mV at typical. The split at those crossings is above 540 mV, so no read
  fails there (design review finding R3, crossings document).
* The sequencer's clock costs 93.7 uW while the macro idles with the clock
  running, and 135 uW during accesses at 5 MHz, against 11.5 uW for the
  macro. The sequencer has no clock gating, so the clock must be stopped
  while idle (section 6).
* Only the 4 x 4 tile is drawn. The rest of the array and the periphery are
  simulated as schematics with wire loads estimated from the extracted tile,
  so the hold current, power and pattern figures are schematic figures.
* The row decoder is not drawn. Its lines carry wire estimated from the
  extracted bitline's 1.47 fF a row pitch: 23.5 fF on WLENB and on the WLEN
  and WWLEN rails along its 16 rows, 4.6 fF on the address lines and feet
  inside the NAND4 block at its foot, and (k + 1) x 1.47 fF on the select N0
  of row k. The power rows are met on these estimates, ``power_traffic``
  with 0.27 uW to spare at tt.
* The model's least resolvable split is the least split of its sense run
  (0.05 VDD), not a multiple of the amplifier's offset, and its word line is
  taken to fall as late after WLEN as it rises. Neither moves the read access
  at any corner run, because SAE reaches the amplifiers before the word line
  closes.
* The sequencer's power is the timer's estimate from the activity at its
  ports. With the activity of every pin from a gate-level run, the access
  power reads 117.6 uW against 135.4 uW.


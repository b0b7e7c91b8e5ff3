.. ----------------------------------------------------------------------------
.. design_review.rst    review findings and where they stand
.. ----------------------------------------------------------------------------

==============================
patchwell-sram design review
==============================

1. Findings on the plan
=======================

The plan was reviewed before any circuit existed, and a second reading of the
plan and the specification added four cases (C1 to C4). Each finding below has
the case that fails, its severity, the fix, the test or run that covers it, and
its state in this release. A state of *open* names what is still missing.
Figures marked *CI* come from the final ``signoff run`` of this release
(section 5 of the README).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - Address and word-line enables launched on one edge, so the previous row
       is written with the next word's data
     - serious
     - Capture at h0 with precharge released, word lines from h1
     - ``macro`` in address order at every corner; ``column`` writes row 1,
       row 2 with the complement, reads row 1
     - Sequencer captures at h0 and opens the word lines at h1 (checked in Icarus and in d_cosim). ``macro``: met at every corner, no bit error (*CI*). ``column`` on the extracted tile: read access 53.9 ns and write time 25.3 ns at ss with no wrong bit, split 199 mV at SAE (*CI*)
   * - R2
     - Skewed corners at the wrong temperatures, so the worst write and read
       (slow NMOS, cold) were never run
     - serious
     - fs at 0 C and sf at 70 C, both at 0.55 V
     - ``pattern`` and ``hold_snm`` at all five corners
     - Corners as fixed. ``hold_snm`` met at all five corners (worst 101.2 mV at fs, 50 samples) and ``pattern`` met at all five corners (*CI*). The other crossings are in the crossings document
   * - R3
     - Minimum devices carry about 55 mV of threshold sigma, which the margins
       ignored
     - serious
     - Cell core and sense pair sized from the kit's sigma (mismatch table)
     - ``hold_snm`` (50 samples), ``sa_offset`` (40 samples)
     - Met: ``hold_snm`` as above, ``sa_offset`` 11.1 mV sigma over 40 samples (*CI*). At five crossings with fast NMOS the sigma is 13.1 to 15.1 mV, against splits above 540 mV there
   * - R4
     - Column bench without the sequencer, bridges, buffers and decoder
     - serious
     - Column bench holds the whole read path and 16 columns of enable load
     - ``read_access`` at ss, with ``split_mv``
     - Bench built as fixed, with the extracted tile; read access 53.9 ns and write time 25.3 ns at ss with no wrong bit, split 199 mV at SAE (*CI*)
   * - R5
     - One tile netlist cannot serve both LVS and simulation of the wells
     - serious
     - Transistor-only ``cell10t`` and ``tile4x4``, with ``cell10t_wells``
       and ``tile4x4_wells`` beside them in every bench
     - ``tests/test_wells_views.py``; tile DRC and LVS
     - Views separate and the test passes. The drawn tile has no DRC error and matches in LVS (*CI*), and its wells view carries the kit's junction capacitance less the well capacitance that the extraction holds (finding E12)
   * - R6
     - DTMOS and swapped bodies run 0.55 to 0.65 V of forward bias, beyond the
       models' fitted 0.3 V
     - serious
     - Sizing sweeps extend to 0.65 V and mark the extrapolated rows
     - gm/ID table; a run at fs, 0 C with NMOS forward bias limited to 0.3 V
     - Tables sweep to 0.65 V and mark the extrapolated rows. The limited-bias run (every forward-biased body, NMOS and PMOS, held to 0.3 V) gives a 48.4 ns write at ss and no completed write at fs, 0 C, so the write rests on the extrapolated region (crossings document, section 7)
   * - R7
     - The kit's 1 um\ :sup:`2` bipolar test structures overload the word lines
     - serious
     - Project model cards scaled to the drawn emitters, no junction
       capacitance
     - ``power`` at tt and ``hold`` at ff with the wells views
     - Project cards in ``cell10t_wells`` and, for the periphery, in its blocks. ``hold``: met, 0.77 uA at ff; ``power``: met, 11.37 uW at tt with the 1.8 V cells counted (*CI*). The forward-current run is recorded (``make forward``)
   * - R8
     - Array runs could exceed the bench time-out
     - serious
     - CPU time measured on a four-access run, explicit TMAX, saved nets only
     - CPU time record in the datasheet
     - A four-access run: 1821 time points, 74 s with KLU and TMAX 2.5 ns. One ``macro`` corner: 26 to 45 minutes beside the other runs in three CI runs. The CI runs are recorded in the README
   * - R9
     - An 80 MHz sequencer on 1.8 V would outspend the macro
     - serious
     - 40 MHz on both edges, static, on the digital rail
     - ``flow`` power figure
     - Sequencer as fixed, routed with no violation and positive slack at
       both corners (*CI*). Its power still exceeds the macro's: 135.4 uW
       during accesses and 93.7 uW idle with the clock running, against
       11.5 uW for the macro. Open as finding S1
   * - R10
     - An LVT read driver raises hold leakage
     - minor
     - Flavour of MN7 and MN8 chosen by read current against hold leakage
     - ``hold_current`` at ff
     - LVT chosen: 421 nA of read current at fs, 0 C against 34 nA for nfet_01v8, for 12 pA more hold leakage a cell. ``hold_current``: met, 0.77 uA at ff (*CI*)
   * - R11
     - XSPICE bridge defaults of 1 ns eat the read budget
     - minor
     - Explicit bridge delays and edges
     - ``read_access`` at ss
     - Bridge delays and edges set in ``seq_harness.inc``, and the 1.8 V lines driven by the kit's ``inv_1``. ``read_access`` at ss: 53.9 ns (*CI*)
   * - C1
     - With CS held high the sequencer restarts at 100 ns and leaves 12.5 ns
       of precharge
     - serious
     - Sequencer busy until h15, precharge from h7 to the next h0
     - ``macro`` and ``column`` hold CS high through back-to-back accesses
     - Already handled: the sequencer is busy until h15, so with CS held high the next capture is at h16 and precharge lasts 112.5 ns. Every pattern holds CS high
   * - C2
     - The read-current floor ignores cell mismatch
     - serious
     - MN5 to MN8 sized so that a 3.5 sigma slow read path clears the sense
       amplifier's worst offset
     - ``iread`` with 50 samples at ss and fs (row ``read_split``)
     - Fixed: the row missed at fs (43.3 mV) with 1.0/0.5 um read drivers, which are now 1.68/0.5 um (118.5 mV at fs, 210.5 mV at ss)
   * - C3
     - A checkerboard passes with A[3:1] dead or two rows open
     - serious
     - The macro run follows the checkerboard with a distinct word at every
       address and reads all 16 back
     - ``macro``
     - Fixed: the checkerboard is followed by a different word at each address and all 16 are read back. ``bit_errors`` counts both passes
   * - C4
     - The macro never has to overwrite a stored bit
     - serious
     - Every cell starts at the complement of its first written bit, checked
       before the first write
     - ``macro`` at every corner
     - Fixed: every cell starts by .ic at the complement of its first written bit at every corner, and the read-back fails the run if any cell is not in that state 10 ns before the first capture

2. Findings on the first release
================================

The first release (the whole macro on schematic transistors) was read again
as at a design review, with the column bench run at sf, 0 C, 0.55 V, a
crossing that the sign-off corners leave out. Each finding below is listed
with its failing case, severity, fix, the test or run that covers it and its
state. Figures marked *CI* come from the final ``signoff run`` of this
release (section 5 of the README); the others name their ``signoff sim`` run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - D1
     - Column bench at sf, 0 C, 0.55 V: read access 60.7 ns, the rising Q
       23 ns after SAE through the output stage's PMOS
     - serious
     - Output headers of the amplifier's latch are DTMOS PMOS, their n-well
       fed from the header gate through 44 kohm, so they gain a forward body
       bias only while SAE is high
     - Own row ``read_access_cold_sf`` on ``column`` at sf, 0 C
     - Met. Read access at 0 C and 0.55 V from ``signoff sim ... column``:
       tt 47.6 ns, ss 53.8 ns, ff 44.2 ns, sf 52.0 ns, fs 53.2 ns
   * - D2
     - High Q 29 mV above VDD and drifting after a read at sf, 0 C, with a
       0.42/0.18 standard-threshold keeper nearly off
     - serious
     - LVT keepers (PMOS 0.42/0.5, NMOS 1/0.35)
     - New bench ``latch`` (a 1 and a 0 read, then idles of 1 and 2 us), own
       rows ``latch_drift`` (at most 5 mV) and ``latch_read`` at every corner
     - Met at every corner (*CI*). The first release's latch gave 22.9 mV at
       ss and 23.9 mV at sf, 0 C on the same bench
   * - D3
     - WL and WWL at 0.1 to 0.2 V for about 40 ns after each access at sf,
       0 C
     - minor
     - None needed: the lines are below 10 mV by the next capture at every
       slow-PMOS corner run
     - Figure ``wl_left_mv`` of ``column`` (highest WL or WWL at each capture
       after the first), own rows ``word_line_left`` at ss and
       ``word_line_left_cold_sf`` at sf, 0 C
     - Superseded by finding E6: sampled only at the captures, the rows
       missed the lines that linger after SAE and after a write. The lines
       are now cleared and sampled at SAE plus 5 ns and at PRE_B as well
   * - D4
     - The 1.8 V lines deliver energy into the macro that ``power_uw`` left
       out
     - minor
     - Every 1.8 V line is driven by the kit's ``inv_1`` at transistor level
       on its own 1.8 V source; ``power_uw`` is the VDD rail plus that source
       (``power_vdd_uw``, ``power_digital_uw``), and ``hold`` prints
       ``hold_digital_ua``
     - ``power`` at tt, ``hold`` at ff
     - Met (*CI*)
   * - D5
     - ``.ci/run`` stopped where ngspice or Icarus Verilog was missing
     - minor
     - It installs make, ngspice and Icarus Verilog from Debian where they
       are missing
     - ``.ci/run`` on a clean clone
     - Fixed
   * - D6
     - Two offset figures (9.6 and 8.75 mV) in two documents, and two well
       feeds in one netlist header
     - minor
     - Every figure in the README and this table comes from the final CI
       run or names its own run; the amplifier's header gives its one feed
     - Reading the documents against the CI run
     - Fixed
   * - D7
     - XPW and XPWW carried half a source area, shared with the next row,
       though each sits in its own row's GB n-well
     - serious once drawn
     - Full source area (W x 0.29 um) and one GB n-well a row
     - ``column`` and ``macro``
     - Fixed
   * - D8
     - ``power`` read rows it had never written from balanced cells; with
       written cells it gave 12.04 uW at tt on VDD alone, and the periphery's
       bipolars were in no view
     - serious
     - Every cell starts at the complement of its first write (rows never
       written at the checkerboard). Periphery bipolars modelled with project
       cards scaled to their emitters. Energy cut by design: NAND4 pull-ups
       on VDD, 44 kohm body feeds of XPS and XNP, 88 kohm write-driver well
       feed, read word line closed at SAE and SAE ended at h5, one-stage
       1.8 V output cells and half-size data level-down devices
     - ``power`` at tt
     - Met (*CI*); where the energy goes is in the failure notes
   * - D9
     - D reached Xdrive_blb's gate without WDEN during reads, taking 16 to
       20 mV off BLB at ss
     - minor
     - An enable device beside each bitline, with the data-gated drive below
       it, so no bitline sees the data path while WDEN is low
     - ``column`` reads with D held at all ones
     - Fixed: the split no longer depends on D (218 to 219 mV in either
       state at ss)

3. Findings on the model, sequencer bench and flow
==================================================

The model, the sequencer's bench and its flow were read in the same way once
their first runs stood. Each finding is listed with its failing case,
severity, fix, the test or run that covers it and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - S1
     - The sequencer draws 93.7 uW with CS low and the clock running, almost
       200 times the macro's hold power at ff, 70 C, because its 35
       flip-flops are clocked at every edge
     - serious for an always-on buffer
     - None in this release: the clock must be stopped while the macro
       idles, which the sequencer allows. Clock gating is left to a later
       release
     - ``flow`` figures ``power_idle_clock_uw`` and ``leakage_hot_nw``
     - Open, stated in the datasheet's limitations
   * - S2
     - OpenRCX wrote the clock-tree buffers, named after the clock bit
       ``pins_in[23]``, with escaped brackets that ``read_spef`` could not
       place, so the clock buffers lost their parasitics (also in the flow's
       own final report)
     - serious
     - The buffers are renamed after clock-tree synthesis
       (``flow/names.tcl``), and ``flow/run.py`` fails on any SPEF line that
       it cannot place
     - ``flow``
     - Fixed
   * - S3
     - The plan's phase table closes a read's word line at h4 and drops SAE
       at h6, while the sequencer closes WLEN at h3 and drops SAE at h5
       (finding D8)
     - minor
     - The sequencer bench checks its own table of the sequencer's plan,
       which the datasheet gives
     - ``seq`` (row ``seq_bench``)
     - Fixed in the documents
   * - S4
     - The model's least resolvable split is the least split of its sense
       run, not a multiple of the amplifier's offset
     - minor
     - None: the sense run has no mismatch, and benches share no results.
       The split at SAE is at least 125 mV at every corner, against about
       30 mV
     - ``model`` figure ``split_min_mv``
     - Stands, stated in the datasheet's limitations


4. Findings on the signed-off release
=====================================

The release that ended both configurations in SIGNOFF PASS was read again,
block by block, with runs of patched copies where a finding needed one. The
findings on the core (cell, tile, row decoder and column bench) are listed
here with their failing case, severity, fix, the test or run that covers it
and its state. Findings on the IP's power, the output level, the routed
timing and the model are answered in later releases and are not listed yet,
apart from T1, which came from traffic that the power bench did not run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - E4
     - No device of the tile had a terminal on the deep n-well or its ring,
       so a copy of the layout whose ring taps reached no metal passed DRC
       and LVS (160 devices, 22 ports)
     - serious
     - A 0.60/0.50 decoupling PMOS in each deep n-well ring, body on the
       ring, source and drain on VDD and gate on VSS, in the layout and in
       the typed-out tile and array
     - ``lvs`` in ``signoff/tile.toml``; planted fault
       ``tests/faults/ring_straps_lifted.patch``
     - Fixed. LVS matches 162 devices and 22 ports; the fault is caught by
       LVS (*CI*). A copy with the ring taps strapped to VSS also fails LVS
       (run by hand, not committed)
   * - E5
     - The offset bench drives both bitlines through 10 kohm about VDD,
       while in the column both float at SAE
     - minor after a run
     - None. With both bitlines floating the sigma was lower (9.60 against
       11.09 mV over the same 40 samples), so the row is not flattered
     - None needed
     - Checked, no change
   * - E6
     - The decoder's GB n-well swung to -0.33 V with no junction to the
       substrate in the schematic, the deep n-well under the decoder had no
       junction either, and WL sat at 0.15 to 0.2 V for 22 to 52 ns after
       SAE, where ``word_line_left`` never looked
     - serious
     - Well-to-substrate junctions in the decoder's schematic (the GB n-well
       behind its own n-well resistance, the VDD n-well, the deep n-well),
       and a 0.42/0.15 NMOS on each WL with the 1.8 V WLENB on its gate, as
       XNWR already clears WWL. The word-line rail followers went from
       8/0.15 to 4/0.15 to pay for the clear's gate load at tt
     - ``word_line_left`` (ss) and ``word_line_left_cold_sf`` (sf, 0 C) on
       ``column``, sampled at each capture, at SAE plus 5 ns and at the fall
       of PRE_B
     - Fixed: GB now dips to about -0.27 V into its junction, and the
       highest word line at any sample point is 1.2 mV at ss and 0.6 mV at sf,
       0 C (*CI*), against 153 and 169 mV before the clear
   * - E7
     - The write rests on forward body bias beyond the 0.3 V (NMOS) and
       0.1 V (PMOS) for which the kit's models are valid
     - serious
     - Three sizings of the cell, write driver and precharge were tried
       (``doc/records/write_body_limit.txt``). Each met 30 ns on the limited
       bench and broke the hold SNM at fs (31 to 41 mV without mismatch) or
       the power row (12.75 to 13.66 uW), so the netlists are unchanged
     - ``write_time_body_limited`` on the ``limited`` bench at ss and fs,
       0 C
     - Pending with its best figure, 58.1 ns at ss and 68.2 ns at fs (*CI*);
       the dependence is stated in the datasheet
   * - F4
     - The body-bias limit was applied to the write and not to the read,
       whose amplifier latch also leans on forward bias
     - serious
     - Read access recorded on the same limited bench, with the amplifier's
       wells limited too
     - ``limited`` figure ``t_read_ns`` at ss and fs (a record, no row)
     - Recorded: 59.0 ns at ss and 53.1 ns at fs (*CI*), stated in the
       datasheet
   * - E12
     - The wells view of the extracted tile carried Magic's 120 aF/um2 of
       p-well capacitance and the schematic cells the junction card's
       382 aF/um2; the storage nodes' 2.7 fF of wire existed only in the
       drawn cells; ``benches/tile.sp`` left WL4 to WL15 unloaded; the
       layout's DEEP_WELL and HEIGHT were typed in
     - minor
     - Tile junction cards of the kit's capacitance less Magic's, so both
       views carry the kit's total; the inner nodes' extracted wire in
       ``cell10t`` (left out of the LVS view) and a wire view of the tile for
       schematic runs; line wire per cell recomputed from 8 x 4, 4 x 8 and
       4 x 4 extractions (BL 1.47, WL 0.80, WWL 0.47, WWLB 0.43 fF); the
       tile bench loaded on every row; DEEP_WELL and HEIGHT derived from the
       named well rules
     - ``column`` at ss on the schematic wire view and on the extracted
       tile
     - Fixed: write 26.4 ns on the schematic wire view against 25.4 ns
       extracted, 3.9 % apart (``signoff sim signoff/sram.toml column
       --corner ss``, with and without ``--schematic``, commit e39794c)
   * - E13
     - Read access hardly depends on the layout because SAE sits in a fixed
       slot, and ``iread`` used 40 fF where the column has about 48 to
       50 fF
     - minor
     - ``iread`` holds the column's own load (16 cells, precharge, write
       driver, amplifier and wire); the split at SAE of the column bench
       is an own row, at least 72 mV
     - ``read_split`` (``iread``, 50 samples) and ``read_split_column``
       (``column``), both at ss and fs
     - Met: ``read_split`` 159.1 mV at ss and 79.2 mV at fs; ``read_split_column`` 199.0 mV at ss
       and 121.5 mV at fs (*CI*)
   * - E14
     - The write is slowest at slow PMOS and cold, 29.0 ns on the extracted
       tile at sf, 0 C, where no row looked
     - serious for the margin
     - An own row; the write path is unchanged, for the reason given at E7
     - ``write_time_cold_sf`` on ``column`` at sf, 0 C
     - Met: 29.4 ns (*CI*)
   * - T1
     - A new row every access drew 12.54 uW at tt; each address line swung
       eight NAND4 rows' gates
     - serious
     - NMOS-only NAND4, foot shared by four rows
     - ``power_traffic`` on ``traffic``, tt
     - Met: 11.73 uW (*CI*)
   * - T2
     - With 23.5 fF on each line along the decoder's height: power 12.42 uW,
       power_traffic 13.10 uW at tt
     - not serious
     - NAND4 block at the decoder's foot, N0 up at VDD level, WLENB clears
       WWL
     - ``power``, ``power_traffic``, tt
     - Met: 11.37 and 11.73 uW (*CI*)

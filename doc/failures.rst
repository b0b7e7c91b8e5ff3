.. ----------------------------------------------------------------------------
.. failures.rst    design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

==================================
patchwell-sram design failures
==================================

1. Circuits
===========

Each failure below was seen in a simulation of the block named. The fix is
the one that stands in the netlists.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Block
     - Failure
     - Cause
     - Fix
   * - cell10t
     - Bitline split of a mismatched read at fs, 0 C was 43 mV (mean less
       three sigma over 50 samples) against the 50 mV row
     - Read drivers MN7 and MN8 at 1.0/0.5 um, narrow for the cold slow NMOS
     - MN7 and MN8 widened to 1.68/0.5 um LVT, 118 mV at fs and 210 mV at ss;
       hold leakage moved by 12 pA a cell
   * - cell10t
     - Write at ss 2.3 ns slower after the read-driver fix (16.9 ns against
       14.6 ns on one cell)
     - The wider driver on the QB side fights QB rising while Q is still high
     - Accepted, inside the 20 ns write budget
   * - cell10t_wells
     - Microamperes of well current in transient that the operating point
       did not show, and time-step failures
     - The kit's well diodes carry 900 ohm um\ :sup:`2` of series resistance
       divided by the area, under a milliohm for a cell's few um\ :sup:`2`
     - The junctions use the kit's cards without the series resistance,
       typed out by ``cells/junction_models.py``
   * - rowdec
     - At ss only the first access worked, and no later row opened
     - The address complements came from LVT PMOS inverters on VDD and settled
       about 40 ns after h0, while the NAND4 evaluates at h1
     - Both polarities of every address line come from the digital side at
       1.8 V, so the decoder needs no inverters of its own
   * - rowdec
     - With fast address lines the chosen row still did not open at ss
     - The rail step at h1 coupled into the chosen row's NAND output and
       lifted it to 0.47 V, which an LVT stack with 0.55 V gates could not
       pull back
     - The NAND4 stack is nfet_01v8 with the 1.8 V address lines on its
       gates, so it also shifts the level
   * - rowdec
     - A write at ss took 49.7 ns from WWL to the rising node at 0.9 VDD
     - WWLB, the row n-well, fell slowly through an NMOS with its body at
       ground and 0.55 V on its gate, so the pull-ups gained their forward
       bias late
     - The WWLB pull-down is a DTMOS in the row's WWL p-well (20.5 ns at ss)
   * - rowdec
     - WL reached 90 % 14 ns after h1 at fs
     - The driver-gate pull-down was an NMOS with its body at ground and
       0.55 V on its gate
     - DTMOS pull-down in its own p-well and wider drivers (4.2 ns at fs,
       7.3 ns at ss)
   * - rowdec
     - Word lines hung at 0.2 to 0.3 V for about 100 ns after an access at ss
     - Narrow clear and hold-down devices with 0.55 V gates
     - Clears with 1.8 V gates and wider hold-downs
   * - ctrl_buffers
     - SAE did not fall between reads at ss
     - About 1.4 pF of SAE load on an LVT pull-down with a 0.55 V gate
     - NMOS push-pull drivers whose gates take the 1.8 V line and its
       complement
   * - sense_amp, write_driver
     - The macro drew 12.4 uW at tt with alternating writes and reads,
       against 12 uW
     - The forward current of the amplifiers' and drivers' p-wells, fed from
       SAE and WDEN through 11 kohm, was about a third of each column's
       charge per access
     - Both feeds are 44 kohm
   * - sense_amp
     - A plain StrongARM stalled at ss, 0 C, 0.55 V
     - Input pair and latch below threshold at a VDD common mode
     - The amplifier's p-well is forward biased from SAE through 11 kohm
   * - sense_amp
     - Output latch leaked its state away, and Q was pushed above VDD
     - Latch devices off at near-threshold leak, and latch NMOS in the
       forward-biased p-well
     - Header devices on the latch, latch NMOS on the substrate
   * - sense_amp
     - Systematic offset of 28 mV, then an offset sigma of 14.2 mV
     - Unequal loads on the two sides, then a small input pair
     - Symmetric loads, input pair 4/0.5 um (11.1 mV sigma over 40 samples at
       tt in the final CI run, with the present output stage)
   * - write_driver
     - Too weak to pull a bitline down within the write window at ss
     - Drivers below threshold at 0.55 V
     - The driver's p-well is forward biased from WDEN through 11 kohm

   * - sense_amp
     - Read access 60.7 ns at sf, 0 C, 0.55 V, the rising Q 23 ns after SAE
     - The output stage's PMOS headers below threshold at slow PMOS and 0 C;
       plain 11.2/0.5 headers still gave 15.9 ns, with set_top sagging to
       0.47 V
     - DTMOS headers whose n-well follows the header gate through 44 kohm
       (52.0 ns at sf, 0 C)
   * - sense_amp
     - Falling Q at ss slowed from 12.6 to 15.4 ns, and forward-biased drive
       devices cost 2 ns at ss
     - A forward-biased n-well under the drive devices made the off drive
       conduct, and its sidewall loaded the StrongARM outputs
     - Forward bias on the headers only, plain drive devices
   * - sense_amp
     - Rising Q took 41.7 ns at ss with headers opened by the set and reset
       pulses
     - The pulses were too short and weak to hold the headers open
     - Headers opened by SAE through the enable stage
   * - sense_amp
     - High Q 29 mV above VDD after a read at sf, 0 C, drifting
     - The 0.42/0.18 standard-threshold keeper was nearly off
     - LVT keepers; a 2/0.35 LVT PMOS keeper leaked 0.2 uA a column at ff,
       70 C, and a 0.42/0.5 NMOS keeper left low Q 5.7 mV up at fs, 0 C, so
       the keepers are 0.42/0.5 (PMOS) and 1/0.35 (NMOS)
   * - write_driver
     - A write took 61.8 ns at sf, 0 C after the data path was gated
     - A static data inverter raced WDEN, so both bitlines were pulled low
       for a moment
     - An enable device beside each bitline, with the data-gated drive below
       it
   * - rowdec
     - "timestep too small" with the word-line drivers' bodies fed through
       44 kohm
     - The body node of XPW and XPWW
     - Those bodies stay on GB; only XPS and XNP have body feeds
   * - macro
     - 12.04 uW at tt on VDD alone once every cell started from a written
       state, and 14.36 uW with the 1.8 V output cells counted, against
       12 uW
     - The first power figure came from balanced cells whose reads hardly
       moved the bitlines. The 1.8 V rail was not counted. At tt the energy
       went to the bitlines (2.61 uW), word lines and decoder (3.26), cell
       wells (0.88), sense amplifiers (1.51) and their well feeds (1.43),
       write drivers (0.25) and their well feeds (1.51), control buffers
       (0.50) and the 1.8 V output cells (2.28), from a split-supply copy of
       the power bench
     - NAND4 pull-ups on VDD (0.31 uW), 44 kohm body feeds of XPS and XNP,
       88 kohm write-driver well feed (0.28 uW), read word line closed at h3
       and SAE ended at h5 (0.37 uW), one-stage ``inv_1`` output cells and
       1/0.15 data level-down devices (1.35 uW). The new DTMOS headers of
       D1 cost 0.26 uW. The result is in the README
   * - ctrl_buffers
     - Read access at ss 2.2 ns later and write time 1.6 ns later with the
       enable stages at 2/0.15, for 0.15 uW less
     - Slower SAE and WDEN edges into the forward-biased wells
     - Kept at 4/0.15
   * - tile4x4
     - DRC met1.5 (128 markers in Magic, 32 in KLayout)
     - The metal-1 end of the QMID jumper covered its contact by 0.03 um too
       little
     - Jumper extended by 0.03 um past the contact
   * - tile4x4
     - LVS matched (160 devices, 22 ports) on a copy of the layout whose deep
       n-well ring taps reached no metal
     - No device had a terminal on the deep n-well or its ring, so LVS never
       compared that net
     - A 0.60/0.50 decoupling PMOS in each ring, body on the ring, in the
       layout and the typed-out tile and array; LVS now matches 162 devices,
       and fails with the ring floating or on VSS
   * - tile4x4
     - Write at ss 22.2 ns on the schematic tile against 26.1 ns extracted
       (column bench)
     - The storage nodes' 2.7 fF of wire existed only in the extraction, and
       the tile's wells view had no p-well area capacitance, where the
       schematic cells carried the kit's 382 aF/um2
     - Inner-node wire in cell10t, a wire view of the tile for schematic runs,
       and tile junction cards of the kit's less Magic's 120 aF/um2; 26.9 ns
       on the wire view against 26.0 ns extracted
   * - cell10t
     - With the bodies held to the models' range (0.3 V NMOS, 0.1 V PMOS)
       the write takes 51.4 ns at ss and 42.4 ns at fs, 0 C, against 30 ns
       (limited bench)
     - At ss the rising node climbs on the 0.42/0.75 pull-up alone once WWLB
       no longer boosts it. At fs the driver's series pair and MN6 with MN4
       pull the high node down slowly against that pull-up
     - Not fixed. A 0.42/0.35 pull-up with wider MN3 to MN6 and a stronger
       driver meets 30 ns, but leaves 31 to 41 mV of hold SNM at fs and adds
       0.9 to 1.9 uW at tt (doc/records/write_body_limit.txt)
   * - rowdec
     - WL stayed at 0.15 to 0.2 V for 22 to 52 ns after SAE, and at 0.12 V
       when precharge opened after a write (ss and sf, 0 C). With the well
       junctions added it was 0.19 V at SAE plus 5 ns at ss
     - The falling rail pulls GB to -0.28 V, which returns to VDD through
       the 4/0.35 XPK, so XNW turns on about 20 ns after the phase ends
     - A 0.42/0.15 NMOS on each WL with WLENB on its gate, as XNWR on WWL
       (1.2 mV at SAE plus 5 ns at ss, extracted tile)
   * - rowdec
     - With XNW and XNWW cut to 1/0.35 or 2/0.35 to pay for the WL clear,
       the power bench at tt did not end in 20 minutes, where it took 201 s
       at 6/0.35
     - Not found. The column bench ran in its usual time with either size
     - XNW and XNWW stay at 6/0.35, and the macro drew 11.999 uW at tt
       before the rail followers were cut (below)
   * - rowdec
     - With the GB junction in place the column bench stopped at fs, 0 C
       (timestep too small at 214 ns, at the end of the first write)
     - GB dips to about -0.3 V when the rail falls, and the junction went
       straight onto GB with no resistance, so its forward current turned on
       within a step
     - The junction sits behind the GB n-well's own resistance (rnwell,
       5.5 um by 8 um); the column bench then runs at every corner
   * - ctrl_buffers
     - Power at tt 12.046 uW against 12 uW once the cells carried their
       inner-node wire and every WL had its clear
     - The clear's gates on WLENB add about 0.15 uW on the 1.8 V cells, the
       wire about 0.07 uW on VDD
     - Word-line rail followers cut from 8/0.15 to 4/0.15: 11.861 uW at tt,
       with WL at 90 % 8.9 ns after h1 at ss against 7.9 ns
   * - rowdec
     - 12.54 uW at tt against 12 uW with traffic that opens a new row at every
       access (traffic bench), where the power bench's pattern gave 11.86 uW
     - Each 1.8 V address line swung the gates of eight NAND4 rows, a 2/0.35
       PMOS and a 1/0.15 NMOS in each: 0.87 uW on the address cells at 1.75
       bits an access. The power pattern changed 0.7 bits an access and read
       0xAAAA every time
     - NMOS-only NAND4: 0.42/0.15 followers on the complement lines, a 1/0.15
       foot on A1 and A0 shared by four rows, a 0.6/0.15 upper pair, XPS at
       8/0.35 (11.73 uW, address cells 0.22 uW; 11.47 uW on the power
       pattern). PMOS pull-ups on VDD-level copies of the lines leaked 0.8 uA
       at ff, 70 C in hold, and a 0.42/0.15 stack let N0 dip to -0.29 V, where
       the column bench stopped at ff, 0 C (timestep too small)
   * - rowdec
     - With 23.5 fF of wire on each line along the decoder's height, power
       12.42 uW and power_traffic 13.10 uW at tt (power and traffic benches
       at tt, schematic)
     - Eight address lines, WLENB and WWLENB ran 208 um at 1.8 V swing, so
       the 1.8 V cells charged that wire to 1.8 V at every change
     - The 16 NAND4 and the four feet sit in one block at the decoder's foot,
       so the address lines run 40 um and each N0 runs up to its row at VDD
       level; XNWR takes WLENB, so WWLENB stops at ctrl_buffers (12.09 and
       12.46 uW). Then the A1 and A0 followers moved into the feet, XPW
       16/0.35, XPWW 14/0.35, XNW and XNWW 4/0.35, the precharge enable and
       the data stages 1/0.15 and 0.42/0.15, the rails' pull-downs 2/0.15:
       11.37 and 11.73 uW (schematic)
   * - rowdec
     - WL at 318 mV 5 ns after SAE at ss (limit 30 mV) with WLENB and
       WWLENB at VDD level and LVT 1/0.15 and 2/0.15 clears
     - An LVT 2/0.15 NMOS with its gate at 0.55 V passes 0.03 uA/um at ss,
       0 C, against 35 uA for a 0.42/0.15 with a 1.8 V gate
     - Left out: WLENB stays a 1.8 V line with 0.42/0.15 clears
   * - rowdec
     - Write 30.5 to 31.7 ns at sf, 0 C (limit 30 ns) with XPWW at 10/0.35
     - WWL rises too slowly for the cell's slow PMOS pull-up to finish
     - XPWW stays at 14/0.35 (29.4 ns)
   * - sense_amp
     - Offset sigma 12.7 mV over 40 samples at tt (limit 12 mV) with the
       p-well fed through 88 kOhm, which saved 0.14 uW at tt and cost 2.5 ns
       of read access at ss
     - A weaker forward bias at the decision
     - Left out: the feed stays at 44 kOhm (11.1 mV)
   * - write_driver
     - No write of the second cell completed at fs, 0 C on the limited bench
       with the p-well fed through 176 kOhm, which saved 0.13 uW at tt; the
       write at ss rose from 25.3 to 27.5 ns
     - A slower p-well under the bodies limited to 0.3 V
     - Left out: the feed stays at 88 kOhm, since it made the listed miss
       write_time_body_limited worse

2. Benches and logic
====================

These failures were in the benches and the sequencer's harness, not in the
circuits.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Part
     - Failure
     - Cause
     - Fix
   * - seq_harness
     - In d_cosim the sequencer closed its word lines a half-tick early and
       started accesses at uneven times, while the same RTL was right in a
       plain Icarus bench
     - The input bridges had a band between in_low and in_high, so each clock
       edge passed through an unknown. Icarus counts 0 to x and x to 1 as two
       rising edges
     - One threshold at half the rail (in_low = in_high = 0.9 V)
   * - seq_harness
     - The column bench stalled at the first output change of the sequencer
     - d_cosim under Icarus stalls once the output vector is wider than
       32 bits
     - The sequencer keeps its 25 outputs, and the complements come from
       inverters of the digital rail in the harness
   * - macro
     - The full macro run at tt ran past 40 minutes with other runs beside it
     - Small steps at every clock edge from a 5 ps pole at each bridge input,
       a 1 ns TMAX and the default sparse solver
     - Input poles removed, TMAX 2.5 ns and KLU (a four-access run from 152 s
       to 74 s)
   * - stimulus
     - Words read back from the wrong access
     - An idle sequencer starts at the first rising edge that sees CS, so an
       early CS moved every capture off the times that the read-back sampled
     - CS rises 10 ns before the first capture and stays high
   * - macro
     - The start-state check failed with "no such vector"
     - A differential ``v(a,b)`` in ``.meas`` is not built from saved nodes
     - Each node is measured alone and the difference is a ``param`` measure
   * - macro
     - The start-state check read "failed" for every cell although the run
       had measured each one
     - In batch mode ngspice runs every ``.meas`` again after the
       ``.control`` block, and the ``param`` measures fail on that pass; the
       read-back takes the last value printed
     - Each array deck ends its ``.control`` block with ``quit``
   * - hold
     - The held-data check failed to parse
     - ``>`` in a ``.control`` line is output redirection
     - Comparisons written with ``gt`` and ``lt``
   * - iread
     - The first bench printed the split with the wrong sign and never
       checked that its measures found their events
     - BLB minus BL with Q = 0, and no check of the measures
     - Rewritten: BL minus BLB with Q = 1, the run fails on a missing event
   * - sa
     - The offset search settled on stale decisions
     - The reset phase was too short for the latch at ss
     - A 100 ns clock period
   * - stimulus
     - The tile bench's start check probed columns that do not exist
     - A loop variable shadowed the pattern's name
     - Renamed
   * - forward
     - The fixed averaging windows missed SAE once reads closed earlier
     - Windows typed in from the old phase plan
     - Windows taken from the WWL, WL and SAE waveforms
   * - latch
     - The bench's measure check failed when Q sat below ground at ss
     - A -1 sentinel for a missing value
     - A -1e9 sentinel
   * - power
     - Ammeters in series with every block rail made the split power run
       more than five times slower
     - Extra nodes and small steps on every rail
     - One equal supply for each block
   * - flow
     - The clock-tree buffers were missing from the routed sequencer's
       parasitics, with 31 warnings in the flow's own final report
     - OpenRCX wrote the buffers, named after the clock bit ``pins_in[23]``,
       with escaped brackets that ``read_spef`` could not place
     - Buffers renamed after clock-tree synthesis (``flow/names.tcl``); the
       flow bench fails on any SPEF line that it cannot place
   * - flow
     - The timer replaced the inputs' 1 ns edges with the RC of the bench's
       1 kohm source
     - ``set_drive`` overrides ``set_input_transition``
     - ``set_input_transition`` alone, since the 1 kohm adds a few ps
   * - seq
     - With CS low and the clock running the routed sequencer draws 93.7 uW,
       almost 200 times the macro's hold power at ff, 70 C
     - All 35 flip-flops take every clock edge, and the capture registers
       hold their value through a feedback multiplexer
     - Not fixed in this release: the clock must be stopped while the macro
       idles. Clock gating is left to a later release
   * - column
     - ``word_line_left`` read 0 mV while WL sat at 0.15 V after each read
     - The word lines were sampled only at the next capture edge, by which
       time they had gone
     - Samples at SAE plus 5 ns of each read and at each fall of PRE_B as
       well

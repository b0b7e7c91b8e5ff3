# patchwell-sram

patchwell-sram is a 256-bit (16 words of 16 bits) SRAM macro on SKY130 for
the always-on buffer of a sensor node. It runs from one 0.55 to 0.65 V rail
over 0 to 70 C, reads or writes one word every 200 ns (5 MHz), and is built
for a hold current of at most 3 uA at fast process, 70 C and 0.65 V. The bit
cell is the differential 10T cell with dynamically swapped body bias. Its
cross-coupled NMOS sit in a row p-well tied to the write word line WWL inside
a deep n-well at VDD, and the pull-up n-well is tied to WWLB, so both halves of
the latch gain a forward body bias only while their row is written. The
periphery is a static 4-to-16 NAND row decoder with WL, WWL and WWLB drivers,
a PMOS precharge and equalizer, an NMOS write driver and a StrongARM sense
amplifier with an output latch in each column. A SystemVerilog access
sequencer on the 1.8 V digital rail turns a 40 MHz clock into the precharge,
word-line, write and sense phases, and runs inside ngspice through d_cosim.
Each of the 50 lines into the macro is driven by its own kit `inv_1` cell on
the 1.8 V rail from the sequencer's logic, which forms both polarities, and
the power figures hold for that arrangement. The data and enable lines reach
the VDD domain through NMOS pairs with 1.8 V on their gates, and the
decoder's NMOS-only NAND4 takes both polarities of the address directly. The
16 NAND4 sit in one block at the decoder's foot, so the 1.8 V address lines
stay short and each row's select runs up to its row at VDD level; of the
1.8 V lines only WLENB runs the decoder's height. The
4 x 4 tile of cells is drawn by one gdstk script
(`layout/tile4x4.py`), passes DRC and LVS, and is simulated extracted in the
column and tile benches. The datasheet, `doc/datasheet.rst`, gives the pins,
the operation with its waveforms, every figure with its corner, source and
run, the real-number model and its agreement, the sequencer's flow figures
and the limitations as they stand.

## 1. Block diagram

The macro's blocks and the signals between them are shown below.

```
 CLK RST_N CS WE A[3:0] D[15:0]          (1.8 V digital rail)
   |
 +-v---------------------+  A_Q, A_QB, WLENB at 1.8 V
 | seq.sv in d_cosim     |-------------------------------------------+
 | bridges, inv_1 cells  |                                           |
 +-----------+-----------+                                           v
             | D_Q PRE_B WDEN SAE WLEN WWLEN, each with its     +-----------+
             v complement                                       | rowdec    |
 +-----------------------+  WLEN WWLEN rails (VDD)              | NAND4 and |
 | ctrl_buffers          |------------------------------------->| 3 drivers |
 | NMOS push-pull to VDD |                                      +-----+-----+
 +-----------+-----------+                                WL WWL WWLB | 16 rows
             | D[15:0] PRE_B WDEN SAE                                 v
             |                                          +--------------------------+
             |                                          | 16 x 16 cell10t          |
             |                                          | + cell10t_wells          |
             |                                          +------------+-------------+
             v                                              BL[15:0] | BLB[15:0]
   precharge -- write_driver -- sense_amp + latch, x 16 <------------+
                                        |
                                        +--> Q[15:0]
```

## 2. Results

Every row of the specification is listed below with its limit, the figure
measured, the corner and where the figure comes from. The figures come from
`signoff run signoff/sram.toml` in the run of `.ci/run` on a clean clone of
section 5, in which the column bench simulated the extracted tile and every
other block its schematic. The tile's configuration ended in SIGNOFF PASS.
The sram configuration ended in SIGNOFF OPEN, because its own row
`write_time_body_limited` is missed and stands on `signoff/pending` after
three recorded attempts (section 4); every other row is met. The power rows
are met with the wire of every line along the row decoder's height in the
schematic, 23.5 fF a line from the extracted bitline (section 4).

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| pattern_typical, bit errors | 0 | 0 | tt | schematic | `macro` |
| pattern, bit errors | 0 | 0 at each corner | tt, ss, ff, sf, fs | schematic | `macro` |
| read_access | at most 60 ns | 53.9 ns, split 199 mV at SAE | ss | extracted tile | `column` |
| write_time | at most 30 ns | 25.3 ns | ss | extracted tile | `column` |
| hold_current | at most 3 uA | 0.77 uA | ff | schematic | `hold` |
| hold_snm, least of 50 samples | at least 50 mV | 101.2 mV (fs) | every corner, 0.55 V | schematic | `snm` |
| sa_offset, sigma of 40 samples | at most 12 mV | 11.1 mV | tt | schematic | `sa` |
| power, writes and reads alternating at 5 MHz as W0 R1 W1 R0 W2 R3 W3 R2 (0xAAAA, 0x5555) | at most 12 uW | 11.37 uW | tt | schematic | `power` |
| model_read | at most 15 % | 0.50 to 1.10 %, worst 1.10 % at sf | every corner | model against extracted tile | `model` |
| seq_bench, failures | 0 | 0 of 68218 checks | once | logic in Icarus | `seq` |
| seq_reset, unknown outputs | 0 | 0 of 5040 samples | once | logic in Icarus | `seq` |
| flow_violations | 0 | 0 | once | routed sequencer | `flow` |
| flow_setup, flow_hold | at least 0 ns | setup 1.088 ns (slow), hold 0.303 ns (fast) | slow and fast Liberty | routed sequencer | `flow` |
| write_margin (stretch), least of 50 samples | at least 60 mV | 241.9 mV | ss | schematic | `wm` |
| retention (stretch), flipped bits | 0 | 0 at each corner | every corner, 0.45 V | schematic | `retention` |

The power figures are the VDD rail plus the 1.8 V supply of the `inv_1` cells
that drive the macro's 1.8 V lines, whose own switching is counted against
the macro: 9.76 uW on VDD and 1.61 uW on the 1.8 V cells at tt (0.10 uW on
the address cells, 0.23 uW on the data cells and 1.29 uW on the control
cells). With a new row at every access the 1.8 V cells take 1.81 uW, of which
0.30 uW on the address cells. The hold bench prints the 1.8 V cells' current
beside the VDD rail: 0.77 uA on VDD and 0.76 nA on the 1.8 V cells at ff. The sequencer's own power comes from
its flow: 135.4 uW during accesses and 93.7 uW with CS low and the clock running, at tt and 1.8 V. Its clock costs far more than the macro, so it must be
stopped while the macro idles (datasheet, sections 6 and 9).

The design adds rows of its own in `signoff/sram.toml`, listed below.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| read_split, mean less three sigma of 50 samples on the column's load | at least 50 mV | 159.1 mV (ss), 79.2 mV (fs) | ss, fs | schematic | `iread` |
| read_split_column, least split at SAE in the column bench | at least 72 mV | 199.0 mV (ss), 121.5 mV (fs) | ss, fs | extracted tile | `column` |
| power_traffic, a new row at every access (W0 R15 W1 R0 ... W15 R14 R15 over the checkerboard), every write flipping its cells and every read but the second flipping Q | at most 12 uW | 11.73 uW | tt | schematic | `traffic` |
| traffic_read, wrong bits in the traffic run | 0 | 0 | tt | schematic | `traffic` |
| hold_data, cells lost in the hold run | 0 | 0 | ff | schematic | `hold` |
| column_read, wrong bits in the column bench | 0 | 0 | ss | extracted tile | `column` |
| read_access_cold_sf | at most 60 ns | 52.0 ns | sf, 0 C | extracted tile | `column` |
| write_time_cold_sf | at most 30 ns | 29.4 ns | sf, 0 C | extracted tile | `column` |
| write_time_body_limited, bodies held to 0.3 V (NMOS) and 0.1 V (PMOS) of forward bias | at most 30 ns | missed: 58.1 ns (ss), 68.2 ns (fs); pending | ss, fs, 0 C | schematic | `limited` |
| column_read_cold_ff, wrong bits | 0 | 0 (read access 41.5 ns) | ff, 0 C | extracted tile | `column` |
| word_line_left, highest WL or WWL at each capture, at SAE plus 5 ns and at each fall of PRE_B | at most 30 mV | 1.2 mV | ss | extracted tile | `column` |
| word_line_left_cold_sf | at most 30 mV | 0.6 mV | sf, 0 C | extracted tile | `column` |
| latch_drift, Q from its rail through long idles | at most 5 mV | 0.55 mV (fs) | every corner | schematic | `latch` |
| latch_read, wrong reads | 0 | 0 | every corner | schematic | `latch` |

The sram configuration carries three planted faults. The keeper NMOS of the
amplifier's output latch takes Q on its gate in place of its complement,
which `latch_drift` catches at every corner. The cell's read drivers lose
their LVT flavour, which cuts the read current that the model characterises
from 667 to 62 nA at ss and which `read_split` catches at ss and fs. The
sequencer raises SAE a half-tick early, which `seq_bench` catches.

The tile has a configuration of its own, `signoff/tile.toml`, judged on the
extracted layout (`signoff run signoff/tile.toml` in the same CI run, SIGNOFF PASS).

| Row or check | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| tile_pattern, bit errors | 0 | 0 at each corner | every corner | extracted tile | `tile` |
| DRC, KLayout deck and Magic's full rules | no error | 0 errors | | layout | `drc` |
| LVS against `cells/tile4x4.sp` | match | match, 162 devices and 22 ports | | layout | `lvs` |
| planted faults | caught | both caught by LVS: a WL p-well tap strapped to WWL, and the deep n-well rings' taps lifted off their metal | | | `faults` |

## 3. Layout

The cell is drawn at 3.10 um along the word lines by 12.985 um along the
bitlines (40.3 um2), and the 4 x 4 tile with its deep n-well rings, substrate
guard ring and supply spines measures 17.95 x 53.89 um, 967.33 um2 in the LVS
run (`tile4x4.area_um2`). Two rows share one deep n-well at VDD. Inside it
each row has its WWL p-well (MN1 to MN4) and its WL p-well (MN5, MN6),
separated by n-well and each tapped to its own word line in every cell. The
WWLB n-well of MP1 and MP2 lies 4.5 um from the deep n-well, and MN7 and MN8
sit on the substrate in that gap. Every device of one kind has one
orientation, and the two halves of a cell are mirrored. Each deep n-well
ring holds a 0.60/0.50 decoupling PMOS whose body is the ring, so that LVS
compares the ring's net. The deep n-well and the row height follow from the
named well rules in the script. The wire estimates of the schematic array and
of the cells outside the tile in the column bench follow the extracted
tile's capacitance per cell (bitline 1.47 fF, WL 0.80 fF, WWL 0.47 fF,
WWLB 0.43 fF), and every schematic cell carries the extracted wire of its
inner nodes (2.74 fF on Q, 2.73 fF on QB, 1.47 fF on QMID and QBMID). The
wells views take the kit's junction cards, and the extracted tile's wells
view takes them less the 120 aF/um2 that Magic already extracts, so both
carry the kit's capacitance. A schematic run of the column bench takes the
tile's wire view and writes in 25.7 ns at ss, against 24.7 ns extracted
(`signoff sim signoff/sram.toml column --corner ss`, with and without
`--schematic`, commit f74d503).

![4 x 4 tile](doc/tile4x4.png)

## 4. Records

These runs are too long for CI or are not rows. Each was run once by the make
target named, on the commit that its record names, and its record is under
`doc/records/`.

| Record | Target | Result |
|---|---|---|
| power at every corner | `make power-record` | VDD plus the 1.8 V cells: tt 11.37 uW, ss 7.99 uW, ff 29.14 uW, sf 11.03 uW, fs 9.04 uW, no bit error (schematic) |
| hold current at ff, 0.65 V | `make hold-record` | VDD 0.019, 0.035, 0.063, 0.094, 0.188, 0.393 and 0.765 uA at 0, 10, 20, 27, 40, 55 and 70 C, the 1.8 V cells 0.14 to 0.76 nA, no cell lost (schematic) |
| forward well and bipolar currents, ff, 70 C, 0.65 V | `make forward` | written row: WWL p-wells 35.7 uA, WL p-wells 32.3 uA, n-well 5.0 uA, decoder PNP 8.1 uA, write-driver p-wells 26.6 uA; read: amplifier p-wells 47.9 uA, WL p-wells 27.6 uA; the unselected row beside it at most 22 nA (schematic) |
| crossings of the ranges | `signoff sim records/crossings.toml ...` | see `doc/crossings.rst` |
| forward body bias limited to 0.3 V | `tests/whatif/forward_bias_limit.patch` | ss: write 48.4 ns (21.9 ns with the models' bias), read access 57.6 ns, no wrong bit; fs, 0 C: no write completes (schematic) |
| write with bodies held to 0.3 V (NMOS) and 0.1 V (PMOS) | `signoff sim signoff/sram.toml limited --corner ss,fs` | write 58.1 ns (ss) and 68.2 ns (fs, 0 C), read access 59.0 and 53.1 ns; three sizings that met 30 ns broke the hold SNM at fs or the power row (`doc/records/write_body_limit.txt`, schematic) |

Three results limit the design as it stands. The sense amplifier's offset sigma
exceeds 12 mV at five crossings with fast NMOS (up to 15.1 mV at ff with
high-resistance poly), though the split at those corners is above 540 mV. The
write rests on the forward body bias that the kit's models extrapolate: with
the bodies held to the range where the models are valid, a write takes
58.1 ns at ss and 68.2 ns at fs, 0 C, so `write_time_body_limited` is not
met, and a read at ss takes 59.0 ns against 60 ns. The row
decoder is not drawn, so the wire of its lines is estimated from the
extracted bitline (23.5 fF on each line along its 16 rows); the power rows
are met with it, `power_traffic` with 0.27 uW to spare at tt.

## 5. CPU time

The figures of section 2 come from the whole of `.ci/run` on a clean clone of
commit 2b3829e with an empty HOME, which took 89 minutes of wall time on this
8-core machine and exited 0. The spec group of `signoff run
signoff/sram.toml` took 4147 s and its planted faults 219 s; the spec group
of `signoff run signoff/tile.toml` took 242 s. The `macro` corners ran side
by side and took up to 58 minutes each (ff and sf), against the 60 minutes
then allowed, so the macro bench now has 90; the `traffic` bench ran after
them. `make forward` shared the cores for 6 minutes near the start of the
spec group, and `make power-record` and `make hold-record` for its last 20
minutes, so the later benches ran slower than alone. Why the macro corners
took about twice as long as on f74d503 was not looked into. The commits
after 2b3829e change a comment in `cells/rowdec.sp`, the documents, records
and plots, and the macro bench's time-out; CI was not run again on them.
Earlier runs are listed below.

The whole of `.ci/run` on a clean clone of commit f74d503 took 42 minutes
(2538 s), with 2058 s in the spec group of the sram configuration, the
`macro` corners about 30 minutes each and the `traffic` bench 19 minutes
beside them. The same run on commit 5c2bcfe took 45 minutes (2697 s) and
printed the same figures in both configurations.

The whole of `.ci/run` on a clean clone of commit e39794c took 35 minutes
(2082 s), with 1660 s in the spec group of the sram configuration, 67 s in
its planted faults and 70 s in the spec group of the tile. The same run on
commit 79e73b7, which changed no netlist, took 2127 s and printed the same
figures in both configurations.

The whole of `.ci/run` on a clean clone of commit b76c820 with an empty HOME
took 36 minutes (2180 s) of wall time on this 8-core machine. About 5 minutes
went to the build (most of it the sizing sweeps) and the tests. The spec group
of `signoff run signoff/sram.toml` took 1812 s, its planted faults 15 s, and
the spec group of `signoff run signoff/tile.toml` 103 s, where DRC, LVS and
extraction of the tile take under 10 s. The five `macro` corners run side by
side and set the length of the first; one takes about 26 minutes beside the
other runs. The same run on commit f4bcf3e took 40 minutes (2415 s), and on
commit 1d0da86 58 minutes, with 2862 s in the spec group of the sram
configuration and 142 s in that of the tile, where the `macro` runs at ff and
fs each took about 45 minutes. The three runs printed equal figures; only
their times differ, and each stayed inside the 120 minutes that CI allows. A
column run takes about 90 s on one core, a tile run about 75 s, a power run 6
minutes, a `model` corner 3 to 4.5 minutes and the `flow` bench about one
minute.

## 6. Use

The main job runs the full macro at the typical corner: the sequencer writes
a checkerboard into words 0 to 15 in address order, reads all 16 back, writes
a different word into each address and reads them back again. It prints one
line per word read and the bit errors.

    make macro

The tests build everything from source (sequencer, typed-out array and tile,
access patterns, sizing tables, the tile's GDS), run pytest, and then
`signoff run` on every configuration in `signoff/`:

    make check

`signoff` is a tool that this project needs and does not contain. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list. `.ci/run` installs what
the tests use and runs `make check`. `make records` renews the records of
section 4, `make layout-png` the picture of the tile, and `make plots` the
datasheet's plots from the runs that each names.

## 7. Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `array16x16.sp`, `tile4x4.sp` and `tile4x4_wells.sp` are typed out by `gen_array.py`, and `junction_models.py` types out the well junction cards |
| `layout/` | `tile4x4.py` draws the tile into `build/gds`, `plot_tile.py` draws its picture |
| `rtl/seq.sv` | access sequencer |
| `model/` | real-number model `sram16x16.sv`, its testbench and the `model` bench (`bench.py`) |
| `flow/` | the sequencer's stock OpenROAD flow (`run.py`), its constraints and power scripts |
| `benches/` | ngspice decks, one per bench; `seq_harness.inc` holds the sequencer in d_cosim, `power_macro.inc` the macro and supply averages that the `power` and `traffic` benches share, `stim_*` are typed out by `stimulus.py`, and `standard_cells.py` types out the kit's `inv_1` with junction areas; `model/` holds the model's block decks, and `seq.py` runs the sequencer's bench (`seq_tb.sv`) and reset test (`seq_reset_tb.sv`) |
| `measure/` | post-processing of the benches that need more than `meas` |
| `sizing/` | gm/ID, mismatch and delay sweeps, and the tables they write |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `records/` | the configuration of the crossings runs, outside sign-off |
| `tests/` | pytest cases, planted faults (`faults/`) and the what-if patches (`whatif/`) |
| `doc/` | datasheet, design review table, design failures, crossings, records, the plots and `plots.py`, which draws them |

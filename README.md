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
Every line leaves the digital side with its complement, so each is driven
into the VDD domain by an NMOS pair with 1.8 V on its gates, and the decoder
takes the 1.8 V address lines directly.

## 1. Block diagram

The macro's blocks and the signals between them are shown below.

```
 CLK RST_N CS WE A[3:0] D[15:0]          (1.8 V digital rail)
   |
 +-v---------------------+  A_Q, A_QB, WLENB, WWLENB at 1.8 V
 | seq.sv in d_cosim     |-------------------------------------------+
 | bridges, complements  |                                           |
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
measured, the corner, and where the figure comes from. All figures come from
`signoff run signoff/sram.toml` or `signoff sim signoff/sram.toml BENCH`
on the schematic netlists (nothing is drawn or extracted yet, and the model
does not exist yet). Rows not met are in `signoff/pending` with their reason.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| pattern_typical, bit errors | 0 | 0 | tt | schematic | `macro` |
| pattern, bit errors | 0 | 0 at each corner | tt, ss, ff, sf, fs | schematic | `macro` |
| read_access | at most 60 ns | 53.3 ns | ss | schematic (tile not drawn yet) | `column` |
| write_time | at most 30 ns | 21.3 ns | ss | schematic | `column` |
| hold_current | at most 3 uA | 0.64 uA | ff | schematic | `hold` |
| hold_snm, least of 50 samples | at least 50 mV | 101.2 mV (fs) | every corner, 0.55 V | schematic | `snm` |
| sa_offset, sigma of 40 samples | at most 12 mV | 9.6 mV | tt | schematic | `sa` |
| power | at most 12 uW | 11.6 uW | tt | schematic | `power` |
| model_read | at most 15 % | not built | every corner | model | `model` (pending) |
| seq_bench, failures | 0 | not built | once | logic | `seq` (pending) |
| seq_reset, unknown outputs | 0 | not built | once | logic | `seq` (pending) |
| flow_violations | 0 | not built | once | flow | `flow` (pending) |
| flow_setup, flow_hold | at least 0 ns | not built | once | flow | `flow` (pending) |
| write_margin (stretch), least of 50 samples | at least 60 mV | 241.9 mV | ss | schematic | `wm` |
| retention (stretch), flipped bits | 0 | 0 | every corner, 0.45 V | schematic | `retention` |

The design adds three rows of its own in `signoff/sram.toml`, listed below.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| read_split, mean less three sigma of 50 samples | at least 50 mV | 210.5 mV (ss), 118.5 mV (fs) | ss, fs | schematic | `iread` |
| column_read, wrong bits in the column bench | 0 | 0 | ss | schematic | `column` |
| hold_data, cells lost in the hold run | 0 | 0 | ff | schematic | `hold` |

The column bench was also run at fs outside sign-off: 53.1 ns read access,
16.3 ns write time and no wrong bit (schematic). Two steps of the read and
write budgets are still over their shares at ss, though inside the limits:
the word line reaches 90 % 7.2 ns after h1 (budget 6 ns), and Q is valid
14.1 to 14.5 ns after SAE (budget 12 ns). The power figure covers the macro's VDD
alone; the sequencer's power comes from the flow, which is not built yet.

## 3. CPU time

The whole-array benches are the long ones. A four-access macro run at tt took
1821 time points and 74 s of analysis on one core with KLU and a TMAX of
2.5 ns. One full `macro` corner (64 accesses, 12.9 us) took about 21 minutes
of wall time on one core while the other four corners, `power` and `column`
ran beside it on the same 8-core machine. The whole of `.ci/run` on a clean
clone with an empty HOME took 26 minutes of wall time on that machine: about
5 minutes to build (most of it the sizing sweeps) and test, and 1275 s for
`signoff run`, which ran its benches side by side and ended SIGNOFF OPEN with
only the pending rows open.

## 4. Use

The main job runs the full macro at the typical corner: the sequencer writes
a checkerboard into words 0 to 15 in address order, reads all 16 back, writes
a different word into each address and reads them back again. It prints one
line per word read and the bit errors.

    make macro

The tests build everything from source (sequencer, typed-out array and tile,
access patterns, sizing tables), run pytest, and then `signoff run` on every
configuration in `signoff/`:

    make check

`signoff` is a tool that this project needs and does not contain. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list. `.ci/run` installs what
the tests use and runs `make check`.

## 5. Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `array16x16.sp`, `tile4x4.sp` and `tile4x4_wells.sp` are typed out by `gen_array.py`, and `junction_models.py` types out the well junction cards |
| `rtl/seq.sv` | access sequencer |
| `benches/` | ngspice decks, one per bench; `seq_harness.inc` holds the sequencer in d_cosim, and `stim_*` are typed out by `stimulus.py` |
| `measure/` | post-processing of the benches that need more than `meas` |
| `sizing/` | gm/ID, mismatch and delay sweeps, and the tables they write |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review table and design failures |

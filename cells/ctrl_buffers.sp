* ------------------------------------------------------------------------------
* ctrl_buffers.sp    sequencer outputs into the VDD domain
* ------------------------------------------------------------------------------
* Every output rises through an NMOS whose gate takes the 1.8 V input, so it
* pulls up to the full VDD with about a volt of overdrive. The falling edge
* comes from an LVT NMOS driven by an input inverter. In hold the input PMOS
* is either on or cut off by a gate 1.2 V above its source, so no PMOS in
* this block leaks.

* ------------------------------------------------------------------------------
* Address and data bit
* ------------------------------------------------------------------------------
* OUT drives at most the rowdec address lines (about 130 fF) or one write
* driver. An LVT NMOS gives only 0.27 uA/um at ss, 0 C and 0.55 V, so every
* falling edge is the slow one.

.subckt ctrl_buffers_bit IN OUT VDD VSS
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42       $ 0.42/0.15: 1.8 V gate, discharges MID in 0.2 ns
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58           $ 4/0.35: MID up within 2 ns at ss with the wider XND
XNU VDD IN OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58               $ 1/0.15: 30 fF up in 1 ns at ss, 6 pA off at ff
XND OUT MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58       $ 16/0.35: the address lines carry about 130 fF of decoder gates, and 4/0.35 left A settling 25 ns after h0 at ss
.ends ctrl_buffers_bit

* ------------------------------------------------------------------------------
* Column enable
* ------------------------------------------------------------------------------
* OUT drives 16 columns. SAE carries about 1.4 pF (16 sense amplifiers and
* their forward-biased p-wells), PRE_B and WDEN less.

.subckt ctrl_buffers_enable IN OUT VDD VSS
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42       $ 0.42/0.15: as in ctrl_buffers_bit
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58         $ 8/0.35: MID up in about 5 ns at ss under the 64 um XND gate
XNU VDD IN OUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58               $ 2/0.15: 16 sense amplifiers (1.4 pF) to 50 % in 0.25 ns at ss
XND OUT MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 as=18.56 ad=18.56 ps=129.16 pd=129.16   $ 64/0.35: SAE to 50 % about 12 ns after S_SAE falls at ss; 4/0.35 never got below 0.3 V, 32/0.35 took 23 ns
.ends ctrl_buffers_enable

* ------------------------------------------------------------------------------
* Word-line rail
* ------------------------------------------------------------------------------
* OUT is the supply of the selected row's drivers. It carries the word line,
* the rail-powered decode and, during a write at ff, the row's forward p-well
* current.

.subckt ctrl_buffers_rail IN OUT VDD VSS
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58               $ 1/0.15: 1.8 V gate, discharges the 50 fF MID in 0.3 ns
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58         $ 8/0.35: MID up under the 48 um XND gate
XNU VDD IN OUT VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58             $ 6/0.15: rail at 95 % in 1 ns at ss, 0.35 mA at ff
XND OUT MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 as=13.92 ad=13.92 ps=96.58 pd=96.58     $ 48/0.35: the word line follows the rail down through the row's PMOS, and 16/0.35 left it at 0.2 V for 100 ns at ss
.ends ctrl_buffers_rail

* ------------------------------------------------------------------------------
* Buffers
* ------------------------------------------------------------------------------

.subckt ctrl_buffers S_A0 S_A1 S_A2 S_A3
+ S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PRE_B WLEN WWLEN WDEN SAE VDD VSS

* Address
XA0 S_A0 A0 VDD VSS ctrl_buffers_bit
XA1 S_A1 A1 VDD VSS ctrl_buffers_bit
XA2 S_A2 A2 VDD VSS ctrl_buffers_bit
XA3 S_A3 A3 VDD VSS ctrl_buffers_bit

* Data
XD0  S_D0  D0  VDD VSS ctrl_buffers_bit
XD1  S_D1  D1  VDD VSS ctrl_buffers_bit
XD2  S_D2  D2  VDD VSS ctrl_buffers_bit
XD3  S_D3  D3  VDD VSS ctrl_buffers_bit
XD4  S_D4  D4  VDD VSS ctrl_buffers_bit
XD5  S_D5  D5  VDD VSS ctrl_buffers_bit
XD6  S_D6  D6  VDD VSS ctrl_buffers_bit
XD7  S_D7  D7  VDD VSS ctrl_buffers_bit
XD8  S_D8  D8  VDD VSS ctrl_buffers_bit
XD9  S_D9  D9  VDD VSS ctrl_buffers_bit
XD10 S_D10 D10 VDD VSS ctrl_buffers_bit
XD11 S_D11 D11 VDD VSS ctrl_buffers_bit
XD12 S_D12 D12 VDD VSS ctrl_buffers_bit
XD13 S_D13 D13 VDD VSS ctrl_buffers_bit
XD14 S_D14 D14 VDD VSS ctrl_buffers_bit
XD15 S_D15 D15 VDD VSS ctrl_buffers_bit

* Column enables
XPRE S_PRE_B PRE_B VDD VSS ctrl_buffers_enable
XWDE S_WDEN  WDEN  VDD VSS ctrl_buffers_enable
XSAE S_SAE   SAE   VDD VSS ctrl_buffers_enable

* Word-line rails
XWLE  S_WLEN  WLEN  VDD VSS ctrl_buffers_rail
XWWLE S_WWLEN WWLEN VDD VSS ctrl_buffers_rail

.ends ctrl_buffers

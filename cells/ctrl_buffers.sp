* ------------------------------------------------------------------------------
* ctrl_buffers.sp    sequencer outputs into the VDD domain
* ------------------------------------------------------------------------------
* Every output is an NMOS push-pull stage. The pull-up is a source follower
* from VDD whose gate takes the 1.8 V true line, so it reaches the full VDD
* with about 1.2 V of overdrive. The pull-down takes the 1.8 V complement.
* Both edges are therefore strong at every corner, and in hold each line is
* held by an NMOS with 1.8 V on its gate. No PMOS sits in this block.
* The address lines go to rowdec at 1.8 V and do not pass through here.
* S_WLENB drives the WLEN rail's pull-down here and, at 1.8 V, the clear
* devices of every row in rowdec.

* ------------------------------------------------------------------------------
* Data bit
* ------------------------------------------------------------------------------
* OUT drives the data input of one write driver, about 25 fF.

.subckt ctrl_buffers_bit IN INB OUT VDD VSS
XNU VDD IN  OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ 0.42/0.15: D settles well inside the 12.5 ns before WDEN; at 1/0.15 the data cells drew 0.08 uW more at tt (power bench)
XND OUT INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ 0.42/0.15: 1.8 V gate, so D falls as fast as it rises
.ends ctrl_buffers_bit

* ------------------------------------------------------------------------------
* Precharge enable
* ------------------------------------------------------------------------------
* OUT drives the gates of 16 precharge stages, about 0.2 pF.

.subckt ctrl_buffers_pre IN INB OUT VDD VSS
XNU VDD IN  OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58       $ 1/0.15: PRE_B up from 10 to 90 % in 0.26 ns at ss (column bench)
XND OUT INB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58       $ 1/0.15: 1.8 V gate, PRE_B down in 0.15 ns at ss
.ends ctrl_buffers_pre

* ------------------------------------------------------------------------------
* Column enable
* ------------------------------------------------------------------------------
* OUT drives 16 columns. SAE carries about 1.4 pF (16 sense amplifiers and
* their forward-biased p-wells), WDEN less.

.subckt ctrl_buffers_enable IN INB OUT VDD VSS
XNU VDD IN  OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58       $ 4/0.15: SAE at 50 % 0.94 ns after h3 at ss in the column bench (bridge included)
XND OUT INB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58       $ 4/0.15: 1.8 V gate; the old LVT pull-down with a VDD gate needed 64/0.35 and still took 12 ns
.ends ctrl_buffers_enable

* ------------------------------------------------------------------------------
* Word-line rail
* ------------------------------------------------------------------------------
* OUT is the supply of the selected row's drivers. It carries the word line,
* the rail-powered decode and, during a write at ff, the row's forward p-well
* current.

.subckt ctrl_buffers_rail IN INB OUT VDD VSS
XNU VDD IN  OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58       $ 4/0.15: WL at 90 % 10.0 ns after h1 at ss (column bench), 0.18 uW under 8/0.15 at tt (power bench)
XND OUT INB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ 2/0.15: 1.8 V gate; XNWC and XNWR clear the word lines, so the rail need not carry them down. At 4/0.15 here and in the precharge enable the 1.8 V cells drew 0.17 uW more at tt (power bench)
.ends ctrl_buffers_rail

* ------------------------------------------------------------------------------
* Buffers
* ------------------------------------------------------------------------------

.subckt ctrl_buffers
+ S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15
+ S_DB0 S_DB1 S_DB2 S_DB3 S_DB4 S_DB5 S_DB6 S_DB7 S_DB8 S_DB9 S_DB10 S_DB11 S_DB12 S_DB13 S_DB14 S_DB15
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PRE_B WLEN WWLEN WDEN SAE VDD VSS

* Data
XD0  S_D0  S_DB0  D0  VDD VSS ctrl_buffers_bit
XD1  S_D1  S_DB1  D1  VDD VSS ctrl_buffers_bit
XD2  S_D2  S_DB2  D2  VDD VSS ctrl_buffers_bit
XD3  S_D3  S_DB3  D3  VDD VSS ctrl_buffers_bit
XD4  S_D4  S_DB4  D4  VDD VSS ctrl_buffers_bit
XD5  S_D5  S_DB5  D5  VDD VSS ctrl_buffers_bit
XD6  S_D6  S_DB6  D6  VDD VSS ctrl_buffers_bit
XD7  S_D7  S_DB7  D7  VDD VSS ctrl_buffers_bit
XD8  S_D8  S_DB8  D8  VDD VSS ctrl_buffers_bit
XD9  S_D9  S_DB9  D9  VDD VSS ctrl_buffers_bit
XD10 S_D10 S_DB10 D10 VDD VSS ctrl_buffers_bit
XD11 S_D11 S_DB11 D11 VDD VSS ctrl_buffers_bit
XD12 S_D12 S_DB12 D12 VDD VSS ctrl_buffers_bit
XD13 S_D13 S_DB13 D13 VDD VSS ctrl_buffers_bit
XD14 S_D14 S_DB14 D14 VDD VSS ctrl_buffers_bit
XD15 S_D15 S_DB15 D15 VDD VSS ctrl_buffers_bit

* Column enables
XPRE S_PRE_B S_PRE   PRE_B VDD VSS ctrl_buffers_pre
XWDE S_WDEN  S_WDENB WDEN  VDD VSS ctrl_buffers_enable
XSAE S_SAE   S_SAEB  SAE   VDD VSS ctrl_buffers_enable

* Word-line rails
XWLE  S_WLEN  S_WLENB  WLEN  VDD VSS ctrl_buffers_rail
XWWLE S_WWLEN S_WWLENB WWLEN VDD VSS ctrl_buffers_rail

.ends ctrl_buffers

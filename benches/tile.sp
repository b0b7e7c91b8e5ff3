* tile bench
* ------------------------------------------------------------------------------
* tile.sp    checkerboard through the drawn tile and its columns
* ------------------------------------------------------------------------------
* The tile's four rows are driven by the full row decoder and its four columns
* by their own precharge, write driver and sense amplifier. The other twelve
* cells of each row and the other twelve rows of each column are lumped loads,
* so that the word lines and bitlines see the macro's capacitance.

.include seq_harness.inc
.include stim_tile.inc
.include ../cells/tile4x4_wells.sp
.include ../cells/rowdec.sp
.include ../cells/ctrl_buffers.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp

VDD VDD 0 {vdd}

* ------------------------------------------------------------------------------
* Sequencer and buffers
* ------------------------------------------------------------------------------
XSEQ CLK RST_N CS WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ S_A3 S_A2 S_A1 S_A0 S_AB3 S_AB2 S_AB1 S_AB0
+ S_D15 S_D14 S_D13 S_D12 S_D11 S_D10 S_D9 S_D8 S_D7 S_D6 S_D5 S_D4 S_D3 S_D2 S_D1 S_D0
+ S_DB15 S_DB14 S_DB13 S_DB12 S_DB11 S_DB10 S_DB9 S_DB8 S_DB7 S_DB6 S_DB5 S_DB4 S_DB3 S_DB2 S_DB1 S_DB0
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB 0
+ seq_harness

XBUFFERS
+ S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15
+ S_DB0 S_DB1 S_DB2 S_DB3 S_DB4 S_DB5 S_DB6 S_DB7 S_DB8 S_DB9 S_DB10 S_DB11 S_DB12 S_DB13 S_DB14 S_DB15
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB
+ D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15
+ PRE_B WLEN WWLEN WDEN SAE VDD 0
+ ctrl_buffers

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------
XDECODER S_A0 S_A1 S_A2 S_A3 S_AB0 S_AB1 S_AB2 S_AB3 WLEN WWLEN S_WLENB S_WWLENB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ VDD 0 rowdec

* ------------------------------------------------------------------------------
* Tile
* ------------------------------------------------------------------------------
XTILE BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WL0 WL1 WL2 WL3 WWL0 WWL1
+ WWL2 WWL3 WWLB0 WWLB1 WWLB2 WWLB3 VDD 0 tile4x4
XTILE_WELLS WL0 WL1 WL2 WL3 WWL0 WWL1 WWL2 WWL3 WWLB0 WWLB1 WWLB2 WWLB3 VDD 0
+ tile4x4_wells

* ------------------------------------------------------------------------------
* Rest of the array as load
* ------------------------------------------------------------------------------
* Twelve more cells on each row line: 14 fF (WL), 17 fF (WWL) and 9 fF (WWLB)
* a cell, the charge that one cell and its wells take over a 0 to VDD step at
* ss, 0 C, and 0.75 fF of wire a cell. Twelve more rows on each bitline:
* 0.9 fF of access-device junction and 2.0 fF of wire a cell.
CLOAD_WL0    WL0    0 177f
CLOAD_WL1    WL1    0 177f
CLOAD_WL2    WL2    0 177f
CLOAD_WL3    WL3    0 177f
CLOAD_WWL0   WWL0   0 213f
CLOAD_WWL1   WWL1   0 213f
CLOAD_WWL2   WWL2   0 213f
CLOAD_WWL3   WWL3   0 213f
CLOAD_WWLB0  WWLB0  0 117f
CLOAD_WWLB1  WWLB1  0 117f
CLOAD_WWLB2  WWLB2  0 117f
CLOAD_WWLB3  WWLB3  0 117f
CLOAD_BL0    BL0    0 35f
CLOAD_BL1    BL1    0 35f
CLOAD_BL2    BL2    0 35f
CLOAD_BL3    BL3    0 35f
CLOAD_BLB0   BLB0   0 35f
CLOAD_BLB1   BLB1   0 35f
CLOAD_BLB2   BLB2   0 35f
CLOAD_BLB3   BLB3   0 35f

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------
XPRECHARGE0   BL0   BLB0   PRE_B VDD precharge
XWRITE0       BL0   BLB0   D_Q0  WDEN VDD 0 write_driver
XSENSE0       BL0   BLB0   SAE Q0  VDD 0 sense_amp
CQ0           Q0    0 5f
XPRECHARGE1   BL1   BLB1   PRE_B VDD precharge
XWRITE1       BL1   BLB1   D_Q1  WDEN VDD 0 write_driver
XSENSE1       BL1   BLB1   SAE Q1  VDD 0 sense_amp
CQ1           Q1    0 5f
XPRECHARGE2   BL2   BLB2   PRE_B VDD precharge
XWRITE2       BL2   BLB2   D_Q2  WDEN VDD 0 write_driver
XSENSE2       BL2   BLB2   SAE Q2  VDD 0 sense_amp
CQ2           Q2    0 5f
XPRECHARGE3   BL3   BLB3   PRE_B VDD precharge
XWRITE3       BL3   BLB3   D_Q3  WDEN VDD 0 write_driver
XSENSE3       BL3   BLB3   SAE Q3  VDD 0 sense_amp
CQ3           Q3    0 5f

* ------------------------------------------------------------------------------
* Output latches
* ------------------------------------------------------------------------------
* Each latch starts at the complement of its first read (0x5 in row 0).
.ic v(q0)=0      v(xsense0.qb)={vdd}
.ic v(q1)={vdd}  v(xsense1.qb)=0
.ic v(q2)=0      v(xsense2.qb)={vdd}
.ic v(q3)={vdd}  v(xsense3.qb)=0

.save v(q0) v(q1) v(q2) v(q3)

.control
set num_threads=1
tran 0.1n $&stim_stop 0 1n
wrdata readback.txt v(q0) v(q1) v(q2) v(q3)
rusage totaltime
quit
.endc

.end

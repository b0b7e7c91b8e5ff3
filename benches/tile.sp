* tile bench
* ------------------------------------------------------------------------------
* tile.sp    checkerboard through the drawn tile and its columns
* ------------------------------------------------------------------------------
* The tile's four rows are driven by the full row decoder and its four columns
* by their own precharge, write driver and sense amplifier. The rest of the
* array is lumped loads on every row line and bitline, so that the word lines
* and bitlines see the macro's capacitance.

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
XDECODER S_A0 S_A1 S_A2 S_A3 S_AB0 S_AB1 S_AB2 S_AB3 WLEN WWLEN S_WLENB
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
* Each cell outside the tile is a lumped load on its row lines: 14 fF (WL),
* 17 fF (WWL) and 9 fF (WWLB), the charge that one cell and its wells take
* over a 0 to VDD step at ss, 0 C, plus the coupling of its inner nodes to
* the line in cells/cell10t.sp (0.26, 0.62 and 0.31 fF) and the line's wire
* as in cells/gen_array.py (0.80, 0.47 and 0.43 fF). Rows 0 to 3 carry
* twelve such cells and rows 4 to 15 all sixteen. Twelve more rows on each
* bitline: 0.9 fF of access-device junction, 0.31 fF of coupling to the
* inner nodes and 1.47 fF of wire a cell.
CLOAD_WL0    WL0    0 181f
CLOAD_WWL0   WWL0   0 217f
CLOAD_WWLB0  WWLB0  0 117f
CLOAD_WL1    WL1    0 181f
CLOAD_WWL1   WWL1   0 217f
CLOAD_WWLB1  WWLB1  0 117f
CLOAD_WL2    WL2    0 181f
CLOAD_WWL2   WWL2   0 217f
CLOAD_WWLB2  WWLB2  0 117f
CLOAD_WL3    WL3    0 181f
CLOAD_WWL3   WWL3   0 217f
CLOAD_WWLB3  WWLB3  0 117f
CLOAD_WL4    WL4    0 241f
CLOAD_WWL4   WWL4   0 289f
CLOAD_WWLB4  WWLB4  0 156f
CLOAD_WL5    WL5    0 241f
CLOAD_WWL5   WWL5   0 289f
CLOAD_WWLB5  WWLB5  0 156f
CLOAD_WL6    WL6    0 241f
CLOAD_WWL6   WWL6   0 289f
CLOAD_WWLB6  WWLB6  0 156f
CLOAD_WL7    WL7    0 241f
CLOAD_WWL7   WWL7   0 289f
CLOAD_WWLB7  WWLB7  0 156f
CLOAD_WL8    WL8    0 241f
CLOAD_WWL8   WWL8   0 289f
CLOAD_WWLB8  WWLB8  0 156f
CLOAD_WL9    WL9    0 241f
CLOAD_WWL9   WWL9   0 289f
CLOAD_WWLB9  WWLB9  0 156f
CLOAD_WL10   WL10   0 241f
CLOAD_WWL10  WWL10  0 289f
CLOAD_WWLB10 WWLB10 0 156f
CLOAD_WL11   WL11   0 241f
CLOAD_WWL11  WWL11  0 289f
CLOAD_WWLB11 WWLB11 0 156f
CLOAD_WL12   WL12   0 241f
CLOAD_WWL12  WWL12  0 289f
CLOAD_WWLB12 WWLB12 0 156f
CLOAD_WL13   WL13   0 241f
CLOAD_WWL13  WWL13  0 289f
CLOAD_WWLB13 WWLB13 0 156f
CLOAD_WL14   WL14   0 241f
CLOAD_WWL14  WWL14  0 289f
CLOAD_WWLB14 WWLB14 0 156f
CLOAD_WL15   WL15   0 241f
CLOAD_WWL15  WWL15  0 289f
CLOAD_WWLB15 WWLB15 0 156f
CLOAD_BL0    BL0    0 32f
CLOAD_BL1    BL1    0 32f
CLOAD_BL2    BL2    0 32f
CLOAD_BL3    BL3    0 32f
CLOAD_BLB0   BLB0   0 32f
CLOAD_BLB1   BLB1   0 32f
CLOAD_BLB2   BLB2   0 32f
CLOAD_BLB3   BLB3   0 32f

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

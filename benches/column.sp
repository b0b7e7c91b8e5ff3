* column bench
* ------------------------------------------------------------------------------
* column.sp    read path of four columns with the tile
* ------------------------------------------------------------------------------
* Columns 0 to 11 exist in rows 0 to 3 only, to load the word lines, PRE_B,
* WDEN, SAE and the data buffers as in the macro. Wire resistance (under
* 150 ohm along a line) is left out as in the array, so the far end of a word
* line differs from the near end only by its order in this deck.

.include seq_harness.inc
.include stim_column.inc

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
* Rows 0 to 3
* ------------------------------------------------------------------------------
* tile at the far end, columns 12 to 15
XTILE BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WWL0 WWL1
+ WWL2 WWL3 WWLB0 WWLB1 WWLB2 WWLB3 VDD 0 tile4x4
XTILE_WELLS WL0 WL1 WL2 WL3 WWL0 WWL1 WWL2 WWL3 WWLB0 WWLB1 WWLB2 WWLB3 VDD 0
+ tile4x4_wells

* row 0, columns 0 to 11
XCELL_R0C0 BL0 BLB0 WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C0 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C1 BL1 BLB1 WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C1 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C2 BL2 BLB2 WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C2 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C3 BL3 BLB3 WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C3 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C4 BL4 BLB4 WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C4 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C5 BL5 BLB5 WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C5 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C6 BL6 BLB6 WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C6 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C7 BL7 BLB7 WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C7 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C8 BL8 BLB8 WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C8 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C9 BL9 BLB9 WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C9 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C10 BL10 BLB10 WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C10 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C11 BL11 BLB11 WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C11 WL0 WWL0 WWLB0 VDD 0 cell10t_wells

* row 1, columns 0 to 11
XCELL_R1C0 BL0 BLB0 WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS_R1C0 WL1 WWL1 WWLB1 VDD 0 cell10t_wells
XCELL_R1C1 BL1 BLB1 WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS_R1C1 WL1 WWL1 WWLB1 VDD 0 cell10t_wells
XCELL_R1C2 BL2 BLB2 WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS_R1C2 WL1 WWL1 WWLB1 VDD 0 cell10t_wells
XCELL_R1C3 BL3 BLB3 WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS_R1C3 WL1 WWL1 WWLB1 VDD 0 cell10t_wells
XCELL_R1C4 BL4 BLB4 WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS_R1C4 WL1 WWL1 WWLB1 VDD 0 cell10t_wells
XCELL_R1C5 BL5 BLB5 WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS_R1C5 WL1 WWL1 WWLB1 VDD 0 cell10t_wells
XCELL_R1C6 BL6 BLB6 WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS_R1C6 WL1 WWL1 WWLB1 VDD 0 cell10t_wells
XCELL_R1C7 BL7 BLB7 WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS_R1C7 WL1 WWL1 WWLB1 VDD 0 cell10t_wells
XCELL_R1C8 BL8 BLB8 WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS_R1C8 WL1 WWL1 WWLB1 VDD 0 cell10t_wells
XCELL_R1C9 BL9 BLB9 WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS_R1C9 WL1 WWL1 WWLB1 VDD 0 cell10t_wells
XCELL_R1C10 BL10 BLB10 WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS_R1C10 WL1 WWL1 WWLB1 VDD 0 cell10t_wells
XCELL_R1C11 BL11 BLB11 WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS_R1C11 WL1 WWL1 WWLB1 VDD 0 cell10t_wells

* row 2, columns 0 to 11
XCELL_R2C0 BL0 BLB0 WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS_R2C0 WL2 WWL2 WWLB2 VDD 0 cell10t_wells
XCELL_R2C1 BL1 BLB1 WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS_R2C1 WL2 WWL2 WWLB2 VDD 0 cell10t_wells
XCELL_R2C2 BL2 BLB2 WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS_R2C2 WL2 WWL2 WWLB2 VDD 0 cell10t_wells
XCELL_R2C3 BL3 BLB3 WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS_R2C3 WL2 WWL2 WWLB2 VDD 0 cell10t_wells
XCELL_R2C4 BL4 BLB4 WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS_R2C4 WL2 WWL2 WWLB2 VDD 0 cell10t_wells
XCELL_R2C5 BL5 BLB5 WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS_R2C5 WL2 WWL2 WWLB2 VDD 0 cell10t_wells
XCELL_R2C6 BL6 BLB6 WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS_R2C6 WL2 WWL2 WWLB2 VDD 0 cell10t_wells
XCELL_R2C7 BL7 BLB7 WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS_R2C7 WL2 WWL2 WWLB2 VDD 0 cell10t_wells
XCELL_R2C8 BL8 BLB8 WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS_R2C8 WL2 WWL2 WWLB2 VDD 0 cell10t_wells
XCELL_R2C9 BL9 BLB9 WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS_R2C9 WL2 WWL2 WWLB2 VDD 0 cell10t_wells
XCELL_R2C10 BL10 BLB10 WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS_R2C10 WL2 WWL2 WWLB2 VDD 0 cell10t_wells
XCELL_R2C11 BL11 BLB11 WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS_R2C11 WL2 WWL2 WWLB2 VDD 0 cell10t_wells

* row 3, columns 0 to 11
XCELL_R3C0 BL0 BLB0 WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS_R3C0 WL3 WWL3 WWLB3 VDD 0 cell10t_wells
XCELL_R3C1 BL1 BLB1 WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS_R3C1 WL3 WWL3 WWLB3 VDD 0 cell10t_wells
XCELL_R3C2 BL2 BLB2 WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS_R3C2 WL3 WWL3 WWLB3 VDD 0 cell10t_wells
XCELL_R3C3 BL3 BLB3 WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS_R3C3 WL3 WWL3 WWLB3 VDD 0 cell10t_wells
XCELL_R3C4 BL4 BLB4 WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS_R3C4 WL3 WWL3 WWLB3 VDD 0 cell10t_wells
XCELL_R3C5 BL5 BLB5 WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS_R3C5 WL3 WWL3 WWLB3 VDD 0 cell10t_wells
XCELL_R3C6 BL6 BLB6 WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS_R3C6 WL3 WWL3 WWLB3 VDD 0 cell10t_wells
XCELL_R3C7 BL7 BLB7 WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS_R3C7 WL3 WWL3 WWLB3 VDD 0 cell10t_wells
XCELL_R3C8 BL8 BLB8 WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS_R3C8 WL3 WWL3 WWLB3 VDD 0 cell10t_wells
XCELL_R3C9 BL9 BLB9 WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS_R3C9 WL3 WWL3 WWLB3 VDD 0 cell10t_wells
XCELL_R3C10 BL10 BLB10 WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS_R3C10 WL3 WWL3 WWLB3 VDD 0 cell10t_wells
XCELL_R3C11 BL11 BLB11 WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS_R3C11 WL3 WWL3 WWLB3 VDD 0 cell10t_wells

* ------------------------------------------------------------------------------
* Rows 4 to 15
* ------------------------------------------------------------------------------
* Columns 0 to 11 of these rows are a lumped load on each line: 14 fF (WL),
* 17 fF (WWL) and 9 fF (WWLB) a cell, the charge that one cell and its wells
* take over a 0 to VDD step at ss, 0 C, plus the coupling of the cell's inner
* nodes to the line in cells/cell10t.sp (0.26, 0.62 and 0.31 fF). These rows
* stay idle throughout.

* row 4
XCELL_R4C12 BL12 BLB12 WL4 WWL4 WWLB4 VDD 0 cell10t
XWELLS_R4C12 WL4 WWL4 WWLB4 VDD 0 cell10t_wells
XCELL_R4C13 BL13 BLB13 WL4 WWL4 WWLB4 VDD 0 cell10t
XWELLS_R4C13 WL4 WWL4 WWLB4 VDD 0 cell10t_wells
XCELL_R4C14 BL14 BLB14 WL4 WWL4 WWLB4 VDD 0 cell10t
XWELLS_R4C14 WL4 WWL4 WWLB4 VDD 0 cell10t_wells
XCELL_R4C15 BL15 BLB15 WL4 WWL4 WWLB4 VDD 0 cell10t
XWELLS_R4C15 WL4 WWL4 WWLB4 VDD 0 cell10t_wells
CLOAD_WL4    WL4    0 171f
CLOAD_WWL4   WWL4   0 211f
CLOAD_WWLB4  WWLB4  0 112f

* row 5
XCELL_R5C12 BL12 BLB12 WL5 WWL5 WWLB5 VDD 0 cell10t
XWELLS_R5C12 WL5 WWL5 WWLB5 VDD 0 cell10t_wells
XCELL_R5C13 BL13 BLB13 WL5 WWL5 WWLB5 VDD 0 cell10t
XWELLS_R5C13 WL5 WWL5 WWLB5 VDD 0 cell10t_wells
XCELL_R5C14 BL14 BLB14 WL5 WWL5 WWLB5 VDD 0 cell10t
XWELLS_R5C14 WL5 WWL5 WWLB5 VDD 0 cell10t_wells
XCELL_R5C15 BL15 BLB15 WL5 WWL5 WWLB5 VDD 0 cell10t
XWELLS_R5C15 WL5 WWL5 WWLB5 VDD 0 cell10t_wells
CLOAD_WL5    WL5    0 171f
CLOAD_WWL5   WWL5   0 211f
CLOAD_WWLB5  WWLB5  0 112f

* row 6
XCELL_R6C12 BL12 BLB12 WL6 WWL6 WWLB6 VDD 0 cell10t
XWELLS_R6C12 WL6 WWL6 WWLB6 VDD 0 cell10t_wells
XCELL_R6C13 BL13 BLB13 WL6 WWL6 WWLB6 VDD 0 cell10t
XWELLS_R6C13 WL6 WWL6 WWLB6 VDD 0 cell10t_wells
XCELL_R6C14 BL14 BLB14 WL6 WWL6 WWLB6 VDD 0 cell10t
XWELLS_R6C14 WL6 WWL6 WWLB6 VDD 0 cell10t_wells
XCELL_R6C15 BL15 BLB15 WL6 WWL6 WWLB6 VDD 0 cell10t
XWELLS_R6C15 WL6 WWL6 WWLB6 VDD 0 cell10t_wells
CLOAD_WL6    WL6    0 171f
CLOAD_WWL6   WWL6   0 211f
CLOAD_WWLB6  WWLB6  0 112f

* row 7
XCELL_R7C12 BL12 BLB12 WL7 WWL7 WWLB7 VDD 0 cell10t
XWELLS_R7C12 WL7 WWL7 WWLB7 VDD 0 cell10t_wells
XCELL_R7C13 BL13 BLB13 WL7 WWL7 WWLB7 VDD 0 cell10t
XWELLS_R7C13 WL7 WWL7 WWLB7 VDD 0 cell10t_wells
XCELL_R7C14 BL14 BLB14 WL7 WWL7 WWLB7 VDD 0 cell10t
XWELLS_R7C14 WL7 WWL7 WWLB7 VDD 0 cell10t_wells
XCELL_R7C15 BL15 BLB15 WL7 WWL7 WWLB7 VDD 0 cell10t
XWELLS_R7C15 WL7 WWL7 WWLB7 VDD 0 cell10t_wells
CLOAD_WL7    WL7    0 171f
CLOAD_WWL7   WWL7   0 211f
CLOAD_WWLB7  WWLB7  0 112f

* row 8
XCELL_R8C12 BL12 BLB12 WL8 WWL8 WWLB8 VDD 0 cell10t
XWELLS_R8C12 WL8 WWL8 WWLB8 VDD 0 cell10t_wells
XCELL_R8C13 BL13 BLB13 WL8 WWL8 WWLB8 VDD 0 cell10t
XWELLS_R8C13 WL8 WWL8 WWLB8 VDD 0 cell10t_wells
XCELL_R8C14 BL14 BLB14 WL8 WWL8 WWLB8 VDD 0 cell10t
XWELLS_R8C14 WL8 WWL8 WWLB8 VDD 0 cell10t_wells
XCELL_R8C15 BL15 BLB15 WL8 WWL8 WWLB8 VDD 0 cell10t
XWELLS_R8C15 WL8 WWL8 WWLB8 VDD 0 cell10t_wells
CLOAD_WL8    WL8    0 171f
CLOAD_WWL8   WWL8   0 211f
CLOAD_WWLB8  WWLB8  0 112f

* row 9
XCELL_R9C12 BL12 BLB12 WL9 WWL9 WWLB9 VDD 0 cell10t
XWELLS_R9C12 WL9 WWL9 WWLB9 VDD 0 cell10t_wells
XCELL_R9C13 BL13 BLB13 WL9 WWL9 WWLB9 VDD 0 cell10t
XWELLS_R9C13 WL9 WWL9 WWLB9 VDD 0 cell10t_wells
XCELL_R9C14 BL14 BLB14 WL9 WWL9 WWLB9 VDD 0 cell10t
XWELLS_R9C14 WL9 WWL9 WWLB9 VDD 0 cell10t_wells
XCELL_R9C15 BL15 BLB15 WL9 WWL9 WWLB9 VDD 0 cell10t
XWELLS_R9C15 WL9 WWL9 WWLB9 VDD 0 cell10t_wells
CLOAD_WL9    WL9    0 171f
CLOAD_WWL9   WWL9   0 211f
CLOAD_WWLB9  WWLB9  0 112f

* row 10
XCELL_R10C12 BL12 BLB12 WL10 WWL10 WWLB10 VDD 0 cell10t
XWELLS_R10C12 WL10 WWL10 WWLB10 VDD 0 cell10t_wells
XCELL_R10C13 BL13 BLB13 WL10 WWL10 WWLB10 VDD 0 cell10t
XWELLS_R10C13 WL10 WWL10 WWLB10 VDD 0 cell10t_wells
XCELL_R10C14 BL14 BLB14 WL10 WWL10 WWLB10 VDD 0 cell10t
XWELLS_R10C14 WL10 WWL10 WWLB10 VDD 0 cell10t_wells
XCELL_R10C15 BL15 BLB15 WL10 WWL10 WWLB10 VDD 0 cell10t
XWELLS_R10C15 WL10 WWL10 WWLB10 VDD 0 cell10t_wells
CLOAD_WL10   WL10   0 171f
CLOAD_WWL10  WWL10  0 211f
CLOAD_WWLB10 WWLB10 0 112f

* row 11
XCELL_R11C12 BL12 BLB12 WL11 WWL11 WWLB11 VDD 0 cell10t
XWELLS_R11C12 WL11 WWL11 WWLB11 VDD 0 cell10t_wells
XCELL_R11C13 BL13 BLB13 WL11 WWL11 WWLB11 VDD 0 cell10t
XWELLS_R11C13 WL11 WWL11 WWLB11 VDD 0 cell10t_wells
XCELL_R11C14 BL14 BLB14 WL11 WWL11 WWLB11 VDD 0 cell10t
XWELLS_R11C14 WL11 WWL11 WWLB11 VDD 0 cell10t_wells
XCELL_R11C15 BL15 BLB15 WL11 WWL11 WWLB11 VDD 0 cell10t
XWELLS_R11C15 WL11 WWL11 WWLB11 VDD 0 cell10t_wells
CLOAD_WL11   WL11   0 171f
CLOAD_WWL11  WWL11  0 211f
CLOAD_WWLB11 WWLB11 0 112f

* row 12
XCELL_R12C12 BL12 BLB12 WL12 WWL12 WWLB12 VDD 0 cell10t
XWELLS_R12C12 WL12 WWL12 WWLB12 VDD 0 cell10t_wells
XCELL_R12C13 BL13 BLB13 WL12 WWL12 WWLB12 VDD 0 cell10t
XWELLS_R12C13 WL12 WWL12 WWLB12 VDD 0 cell10t_wells
XCELL_R12C14 BL14 BLB14 WL12 WWL12 WWLB12 VDD 0 cell10t
XWELLS_R12C14 WL12 WWL12 WWLB12 VDD 0 cell10t_wells
XCELL_R12C15 BL15 BLB15 WL12 WWL12 WWLB12 VDD 0 cell10t
XWELLS_R12C15 WL12 WWL12 WWLB12 VDD 0 cell10t_wells
CLOAD_WL12   WL12   0 171f
CLOAD_WWL12  WWL12  0 211f
CLOAD_WWLB12 WWLB12 0 112f

* row 13
XCELL_R13C12 BL12 BLB12 WL13 WWL13 WWLB13 VDD 0 cell10t
XWELLS_R13C12 WL13 WWL13 WWLB13 VDD 0 cell10t_wells
XCELL_R13C13 BL13 BLB13 WL13 WWL13 WWLB13 VDD 0 cell10t
XWELLS_R13C13 WL13 WWL13 WWLB13 VDD 0 cell10t_wells
XCELL_R13C14 BL14 BLB14 WL13 WWL13 WWLB13 VDD 0 cell10t
XWELLS_R13C14 WL13 WWL13 WWLB13 VDD 0 cell10t_wells
XCELL_R13C15 BL15 BLB15 WL13 WWL13 WWLB13 VDD 0 cell10t
XWELLS_R13C15 WL13 WWL13 WWLB13 VDD 0 cell10t_wells
CLOAD_WL13   WL13   0 171f
CLOAD_WWL13  WWL13  0 211f
CLOAD_WWLB13 WWLB13 0 112f

* row 14
XCELL_R14C12 BL12 BLB12 WL14 WWL14 WWLB14 VDD 0 cell10t
XWELLS_R14C12 WL14 WWL14 WWLB14 VDD 0 cell10t_wells
XCELL_R14C13 BL13 BLB13 WL14 WWL14 WWLB14 VDD 0 cell10t
XWELLS_R14C13 WL14 WWL14 WWLB14 VDD 0 cell10t_wells
XCELL_R14C14 BL14 BLB14 WL14 WWL14 WWLB14 VDD 0 cell10t
XWELLS_R14C14 WL14 WWL14 WWLB14 VDD 0 cell10t_wells
XCELL_R14C15 BL15 BLB15 WL14 WWL14 WWLB14 VDD 0 cell10t
XWELLS_R14C15 WL14 WWL14 WWLB14 VDD 0 cell10t_wells
CLOAD_WL14   WL14   0 171f
CLOAD_WWL14  WWL14  0 211f
CLOAD_WWLB14 WWLB14 0 112f

* row 15
XCELL_R15C12 BL12 BLB12 WL15 WWL15 WWLB15 VDD 0 cell10t
XWELLS_R15C12 WL15 WWL15 WWLB15 VDD 0 cell10t_wells
XCELL_R15C13 BL13 BLB13 WL15 WWL15 WWLB15 VDD 0 cell10t
XWELLS_R15C13 WL15 WWL15 WWLB15 VDD 0 cell10t_wells
XCELL_R15C14 BL14 BLB14 WL15 WWL15 WWLB15 VDD 0 cell10t
XWELLS_R15C14 WL15 WWL15 WWLB15 VDD 0 cell10t_wells
XCELL_R15C15 BL15 BLB15 WL15 WWL15 WWLB15 VDD 0 cell10t
XWELLS_R15C15 WL15 WWL15 WWLB15 VDD 0 cell10t_wells
CLOAD_WL15   WL15   0 171f
CLOAD_WWL15  WWL15  0 211f
CLOAD_WWLB15 WWLB15 0 112f

* ------------------------------------------------------------------------------
* Wire
* ------------------------------------------------------------------------------
* Each line's wire per cell as in cells/gen_array.py (BL and BLB 1.47 fF, WL
* 0.80, WWL 0.47, WWLB 0.43), for the cells that are not in the tile, whose
* wire comes with its extraction. The control lines take the WL figure per
* column.
CW_WL0     WL0     0 9.6f
CW_WWL0    WWL0    0 5.6f
CW_WWLB0   WWLB0   0 5.2f
CW_WL1     WL1     0 9.6f
CW_WWL1    WWL1    0 5.6f
CW_WWLB1   WWLB1   0 5.2f
CW_WL2     WL2     0 9.6f
CW_WWL2    WWL2    0 5.6f
CW_WWLB2   WWLB2   0 5.2f
CW_WL3     WL3     0 9.6f
CW_WWL3    WWL3    0 5.6f
CW_WWLB3   WWLB3   0 5.2f
CW_WL4     WL4     0 12.8f
CW_WWL4    WWL4    0 7.5f
CW_WWLB4   WWLB4   0 6.9f
CW_WL5     WL5     0 12.8f
CW_WWL5    WWL5    0 7.5f
CW_WWLB5   WWLB5   0 6.9f
CW_WL6     WL6     0 12.8f
CW_WWL6    WWL6    0 7.5f
CW_WWLB6   WWLB6   0 6.9f
CW_WL7     WL7     0 12.8f
CW_WWL7    WWL7    0 7.5f
CW_WWLB7   WWLB7   0 6.9f
CW_WL8     WL8     0 12.8f
CW_WWL8    WWL8    0 7.5f
CW_WWLB8   WWLB8   0 6.9f
CW_WL9     WL9     0 12.8f
CW_WWL9    WWL9    0 7.5f
CW_WWLB9   WWLB9   0 6.9f
CW_WL10    WL10    0 12.8f
CW_WWL10   WWL10   0 7.5f
CW_WWLB10  WWLB10  0 6.9f
CW_WL11    WL11    0 12.8f
CW_WWL11   WWL11   0 7.5f
CW_WWLB11  WWLB11  0 6.9f
CW_WL12    WL12    0 12.8f
CW_WWL12   WWL12   0 7.5f
CW_WWLB12  WWLB12  0 6.9f
CW_WL13    WL13    0 12.8f
CW_WWL13   WWL13   0 7.5f
CW_WWLB13  WWLB13  0 6.9f
CW_WL14    WL14    0 12.8f
CW_WWL14   WWL14   0 7.5f
CW_WWLB14  WWLB14  0 6.9f
CW_WL15    WL15    0 12.8f
CW_WWL15   WWL15   0 7.5f
CW_WWLB15  WWLB15  0 6.9f
CW_BL0     BL0     0 23.5f
CW_BLB0    BLB0    0 23.5f
CW_BL1     BL1     0 23.5f
CW_BLB1    BLB1    0 23.5f
CW_BL2     BL2     0 23.5f
CW_BLB2    BLB2    0 23.5f
CW_BL3     BL3     0 23.5f
CW_BLB3    BLB3    0 23.5f
CW_BL4     BL4     0 23.5f
CW_BLB4    BLB4    0 23.5f
CW_BL5     BL5     0 23.5f
CW_BLB5    BLB5    0 23.5f
CW_BL6     BL6     0 23.5f
CW_BLB6    BLB6    0 23.5f
CW_BL7     BL7     0 23.5f
CW_BLB7    BLB7    0 23.5f
CW_BL8     BL8     0 23.5f
CW_BLB8    BLB8    0 23.5f
CW_BL9     BL9     0 23.5f
CW_BLB9    BLB9    0 23.5f
CW_BL10    BL10    0 23.5f
CW_BLB10   BLB10   0 23.5f
CW_BL11    BL11    0 23.5f
CW_BLB11   BLB11   0 23.5f
CW_BL12    BL12    0 17.6f
CW_BLB12   BLB12   0 17.6f
CW_BL13    BL13    0 17.6f
CW_BLB13   BLB13   0 17.6f
CW_BL14    BL14    0 17.6f
CW_BLB14   BLB14   0 17.6f
CW_BL15    BL15    0 17.6f
CW_BLB15   BLB15   0 17.6f
CW_PRE_B   PRE_B   0 12.8f
CW_WDEN    WDEN    0 12.8f
CW_SAE     SAE     0 12.8f

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------
* Columns 12 to 15 are the measured ones. Columns 0 to 11 load PRE_B, WDEN,
* SAE and the data buffers as in the macro, on bitlines that carry rows 0 to 3
* only.
XPRECHARGE12  BL12  BLB12  PRE_B VDD precharge
XWRITE12      BL12  BLB12  D_Q12  WDEN VDD 0 write_driver
XSENSE12      BL12  BLB12  SAE Q12  VDD 0 sense_amp
CQ12          Q12  0 5f
XPRECHARGE13  BL13  BLB13  PRE_B VDD precharge
XWRITE13      BL13  BLB13  D_Q13  WDEN VDD 0 write_driver
XSENSE13      BL13  BLB13  SAE Q13  VDD 0 sense_amp
CQ13          Q13  0 5f
XPRECHARGE14  BL14  BLB14  PRE_B VDD precharge
XWRITE14      BL14  BLB14  D_Q14  WDEN VDD 0 write_driver
XSENSE14      BL14  BLB14  SAE Q14  VDD 0 sense_amp
CQ14          Q14  0 5f
XPRECHARGE15  BL15  BLB15  PRE_B VDD precharge
XWRITE15      BL15  BLB15  D_Q15  WDEN VDD 0 write_driver
XSENSE15      BL15  BLB15  SAE Q15  VDD 0 sense_amp
CQ15          Q15  0 5f

XPRECHARGE0   BL0   BLB0   PRE_B VDD precharge
XWRITE0       BL0   BLB0   D_Q0   WDEN VDD 0 write_driver
XSENSE0       BL0   BLB0   SAE Q0   VDD 0 sense_amp
CQ0           Q0   0 5f
XPRECHARGE1   BL1   BLB1   PRE_B VDD precharge
XWRITE1       BL1   BLB1   D_Q1   WDEN VDD 0 write_driver
XSENSE1       BL1   BLB1   SAE Q1   VDD 0 sense_amp
CQ1           Q1   0 5f
XPRECHARGE2   BL2   BLB2   PRE_B VDD precharge
XWRITE2       BL2   BLB2   D_Q2   WDEN VDD 0 write_driver
XSENSE2       BL2   BLB2   SAE Q2   VDD 0 sense_amp
CQ2           Q2   0 5f
XPRECHARGE3   BL3   BLB3   PRE_B VDD precharge
XWRITE3       BL3   BLB3   D_Q3   WDEN VDD 0 write_driver
XSENSE3       BL3   BLB3   SAE Q3   VDD 0 sense_amp
CQ3           Q3   0 5f
XPRECHARGE4   BL4   BLB4   PRE_B VDD precharge
XWRITE4       BL4   BLB4   D_Q4   WDEN VDD 0 write_driver
XSENSE4       BL4   BLB4   SAE Q4   VDD 0 sense_amp
CQ4           Q4   0 5f
XPRECHARGE5   BL5   BLB5   PRE_B VDD precharge
XWRITE5       BL5   BLB5   D_Q5   WDEN VDD 0 write_driver
XSENSE5       BL5   BLB5   SAE Q5   VDD 0 sense_amp
CQ5           Q5   0 5f
XPRECHARGE6   BL6   BLB6   PRE_B VDD precharge
XWRITE6       BL6   BLB6   D_Q6   WDEN VDD 0 write_driver
XSENSE6       BL6   BLB6   SAE Q6   VDD 0 sense_amp
CQ6           Q6   0 5f
XPRECHARGE7   BL7   BLB7   PRE_B VDD precharge
XWRITE7       BL7   BLB7   D_Q7   WDEN VDD 0 write_driver
XSENSE7       BL7   BLB7   SAE Q7   VDD 0 sense_amp
CQ7           Q7   0 5f
XPRECHARGE8   BL8   BLB8   PRE_B VDD precharge
XWRITE8       BL8   BLB8   D_Q8   WDEN VDD 0 write_driver
XSENSE8       BL8   BLB8   SAE Q8   VDD 0 sense_amp
CQ8           Q8   0 5f
XPRECHARGE9   BL9   BLB9   PRE_B VDD precharge
XWRITE9       BL9   BLB9   D_Q9   WDEN VDD 0 write_driver
XSENSE9       BL9   BLB9   SAE Q9   VDD 0 sense_amp
CQ9           Q9   0 5f
XPRECHARGE10  BL10  BLB10  PRE_B VDD precharge
XWRITE10      BL10  BLB10  D_Q10  WDEN VDD 0 write_driver
XSENSE10      BL10  BLB10  SAE Q10  VDD 0 sense_amp
CQ10          Q10  0 5f
XPRECHARGE11  BL11  BLB11  PRE_B VDD precharge
XWRITE11      BL11  BLB11  D_Q11  WDEN VDD 0 write_driver
XSENSE11      BL11  BLB11  SAE Q11  VDD 0 sense_amp
CQ11          Q11  0 5f

* ------------------------------------------------------------------------------
* Output latches and measured nets
* ------------------------------------------------------------------------------
* Every latch starts at the complement of the first word read (0x5555), so
* that each bit read switches Q and gives an access time.
.ic v(q0)=0 v(xsense0.qb)={vdd}
.ic v(q1)={vdd} v(xsense1.qb)=0
.ic v(q2)=0 v(xsense2.qb)={vdd}
.ic v(q3)={vdd} v(xsense3.qb)=0
.ic v(q4)=0 v(xsense4.qb)={vdd}
.ic v(q5)={vdd} v(xsense5.qb)=0
.ic v(q6)=0 v(xsense6.qb)={vdd}
.ic v(q7)={vdd} v(xsense7.qb)=0
.ic v(q8)=0 v(xsense8.qb)={vdd}
.ic v(q9)={vdd} v(xsense9.qb)=0
.ic v(q10)=0 v(xsense10.qb)={vdd}
.ic v(q11)={vdd} v(xsense11.qb)=0
.ic v(q12)=0 v(xsense12.qb)={vdd}
.ic v(q13)={vdd} v(xsense13.qb)=0
.ic v(q14)=0 v(xsense14.qb)={vdd}
.ic v(q15)={vdd} v(xsense15.qb)=0

.save v(clk) v(sae) v(pre_b)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
.save v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.save v(bl12) v(bl13) v(bl14) v(bl15) v(blb12) v(blb13) v(blb14) v(blb15)
.save v(q12) v(q13) v(q14) v(q15)

.control
set num_threads=1
set ngbehavior=hsa
* TMAX of 1 ns keeps the 12.5 ns phases resolved without the clock edges
* forcing every step.
tran 0.1n $&stim_stop 0 1n
set wr_singlescale
set wr_vecnames
wrdata column.txt v(clk) v(sae) v(pre_b)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(bl12) v(bl13) v(bl14) v(bl15) v(blb12) v(blb13) v(blb14) v(blb15)
+ v(q12) v(q13) v(q14) v(q15)
+ v(xtile.r1c0_q) v(xtile.r1c0_qb) v(xtile.r1c1_q) v(xtile.r1c1_qb) v(xtile.r1c2_q) v(xtile.r1c2_qb) v(xtile.r1c3_q) v(xtile.r1c3_qb)
+ v(xtile.r2c0_q) v(xtile.r2c0_qb) v(xtile.r2c1_q) v(xtile.r2c1_qb) v(xtile.r2c2_q) v(xtile.r2c2_qb) v(xtile.r2c3_q) v(xtile.r2c3_qb)
rusage totaltime
* Leaving here stops batch mode from running every .meas a second time, where
* a param measure fails.
quit
.endc

.end

* ------------------------------------------------------------------------------
* array16x16.sp    16 x 16 cells with wells and wire
* ------------------------------------------------------------------------------
* Typed out by cells/gen_array.py; regenerate it, never edit it.
* Wire: cell pitch 3.1 um along the word lines and 12.985 um along
* the bitlines, with each line's wire per cell from the extracted tile:
* BL 1.47 fF, BLB 1.47 fF, WL 0.8 fF, WWL 0.47 fF, WWLB 0.43 fF.

.subckt array16x16 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13
+ BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12
+ BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12
+ WWL13 WWL14 WWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9
+ WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15 VDD VSS

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
XCELL_R0C0 BL0 BLB0 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C0 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C1 BL1 BLB1 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C1 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C2 BL2 BLB2 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C2 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C3 BL3 BLB3 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C3 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C4 BL4 BLB4 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C4 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C5 BL5 BLB5 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C5 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C6 BL6 BLB6 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C6 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C7 BL7 BLB7 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C7 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C8 BL8 BLB8 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C8 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C9 BL9 BLB9 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C9 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C10 BL10 BLB10 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C10 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C11 BL11 BLB11 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C11 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C12 BL12 BLB12 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C12 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C13 BL13 BLB13 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C13 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C14 BL14 BLB14 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C14 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
XCELL_R0C15 BL15 BLB15 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C15 WL0 WWL0 WWLB0 VDD VSS cell10t_wells

XCELL_R1C0 BL0 BLB0 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C0 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C1 BL1 BLB1 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C1 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C2 BL2 BLB2 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C2 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C3 BL3 BLB3 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C3 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C4 BL4 BLB4 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C4 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C5 BL5 BLB5 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C5 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C6 BL6 BLB6 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C6 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C7 BL7 BLB7 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C7 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C8 BL8 BLB8 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C8 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C9 BL9 BLB9 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C9 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C10 BL10 BLB10 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C10 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C11 BL11 BLB11 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C11 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C12 BL12 BLB12 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C12 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C13 BL13 BLB13 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C13 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C14 BL14 BLB14 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C14 WL1 WWL1 WWLB1 VDD VSS cell10t_wells
XCELL_R1C15 BL15 BLB15 WL1 WWL1 WWLB1 VDD VSS cell10t
XWELLS_R1C15 WL1 WWL1 WWLB1 VDD VSS cell10t_wells

XCELL_R2C0 BL0 BLB0 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C0 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C1 BL1 BLB1 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C1 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C2 BL2 BLB2 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C2 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C3 BL3 BLB3 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C3 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C4 BL4 BLB4 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C4 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C5 BL5 BLB5 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C5 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C6 BL6 BLB6 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C6 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C7 BL7 BLB7 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C7 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C8 BL8 BLB8 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C8 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C9 BL9 BLB9 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C9 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C10 BL10 BLB10 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C10 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C11 BL11 BLB11 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C11 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C12 BL12 BLB12 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C12 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C13 BL13 BLB13 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C13 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C14 BL14 BLB14 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C14 WL2 WWL2 WWLB2 VDD VSS cell10t_wells
XCELL_R2C15 BL15 BLB15 WL2 WWL2 WWLB2 VDD VSS cell10t
XWELLS_R2C15 WL2 WWL2 WWLB2 VDD VSS cell10t_wells

XCELL_R3C0 BL0 BLB0 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C0 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C1 BL1 BLB1 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C1 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C2 BL2 BLB2 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C2 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C3 BL3 BLB3 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C3 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C4 BL4 BLB4 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C4 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C5 BL5 BLB5 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C5 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C6 BL6 BLB6 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C6 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C7 BL7 BLB7 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C7 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C8 BL8 BLB8 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C8 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C9 BL9 BLB9 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C9 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C10 BL10 BLB10 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C10 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C11 BL11 BLB11 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C11 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C12 BL12 BLB12 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C12 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C13 BL13 BLB13 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C13 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C14 BL14 BLB14 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C14 WL3 WWL3 WWLB3 VDD VSS cell10t_wells
XCELL_R3C15 BL15 BLB15 WL3 WWL3 WWLB3 VDD VSS cell10t
XWELLS_R3C15 WL3 WWL3 WWLB3 VDD VSS cell10t_wells

XCELL_R4C0 BL0 BLB0 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C0 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C1 BL1 BLB1 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C1 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C2 BL2 BLB2 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C2 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C3 BL3 BLB3 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C3 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C4 BL4 BLB4 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C4 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C5 BL5 BLB5 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C5 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C6 BL6 BLB6 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C6 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C7 BL7 BLB7 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C7 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C8 BL8 BLB8 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C8 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C9 BL9 BLB9 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C9 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C10 BL10 BLB10 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C10 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C11 BL11 BLB11 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C11 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C12 BL12 BLB12 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C12 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C13 BL13 BLB13 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C13 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C14 BL14 BLB14 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C14 WL4 WWL4 WWLB4 VDD VSS cell10t_wells
XCELL_R4C15 BL15 BLB15 WL4 WWL4 WWLB4 VDD VSS cell10t
XWELLS_R4C15 WL4 WWL4 WWLB4 VDD VSS cell10t_wells

XCELL_R5C0 BL0 BLB0 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C0 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C1 BL1 BLB1 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C1 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C2 BL2 BLB2 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C2 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C3 BL3 BLB3 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C3 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C4 BL4 BLB4 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C4 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C5 BL5 BLB5 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C5 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C6 BL6 BLB6 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C6 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C7 BL7 BLB7 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C7 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C8 BL8 BLB8 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C8 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C9 BL9 BLB9 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C9 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C10 BL10 BLB10 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C10 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C11 BL11 BLB11 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C11 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C12 BL12 BLB12 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C12 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C13 BL13 BLB13 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C13 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C14 BL14 BLB14 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C14 WL5 WWL5 WWLB5 VDD VSS cell10t_wells
XCELL_R5C15 BL15 BLB15 WL5 WWL5 WWLB5 VDD VSS cell10t
XWELLS_R5C15 WL5 WWL5 WWLB5 VDD VSS cell10t_wells

XCELL_R6C0 BL0 BLB0 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C0 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C1 BL1 BLB1 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C1 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C2 BL2 BLB2 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C2 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C3 BL3 BLB3 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C3 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C4 BL4 BLB4 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C4 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C5 BL5 BLB5 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C5 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C6 BL6 BLB6 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C6 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C7 BL7 BLB7 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C7 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C8 BL8 BLB8 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C8 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C9 BL9 BLB9 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C9 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C10 BL10 BLB10 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C10 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C11 BL11 BLB11 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C11 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C12 BL12 BLB12 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C12 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C13 BL13 BLB13 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C13 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C14 BL14 BLB14 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C14 WL6 WWL6 WWLB6 VDD VSS cell10t_wells
XCELL_R6C15 BL15 BLB15 WL6 WWL6 WWLB6 VDD VSS cell10t
XWELLS_R6C15 WL6 WWL6 WWLB6 VDD VSS cell10t_wells

XCELL_R7C0 BL0 BLB0 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C0 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C1 BL1 BLB1 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C1 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C2 BL2 BLB2 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C2 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C3 BL3 BLB3 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C3 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C4 BL4 BLB4 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C4 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C5 BL5 BLB5 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C5 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C6 BL6 BLB6 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C6 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C7 BL7 BLB7 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C7 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C8 BL8 BLB8 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C8 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C9 BL9 BLB9 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C9 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C10 BL10 BLB10 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C10 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C11 BL11 BLB11 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C11 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C12 BL12 BLB12 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C12 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C13 BL13 BLB13 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C13 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C14 BL14 BLB14 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C14 WL7 WWL7 WWLB7 VDD VSS cell10t_wells
XCELL_R7C15 BL15 BLB15 WL7 WWL7 WWLB7 VDD VSS cell10t
XWELLS_R7C15 WL7 WWL7 WWLB7 VDD VSS cell10t_wells

XCELL_R8C0 BL0 BLB0 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C0 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C1 BL1 BLB1 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C1 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C2 BL2 BLB2 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C2 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C3 BL3 BLB3 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C3 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C4 BL4 BLB4 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C4 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C5 BL5 BLB5 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C5 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C6 BL6 BLB6 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C6 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C7 BL7 BLB7 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C7 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C8 BL8 BLB8 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C8 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C9 BL9 BLB9 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C9 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C10 BL10 BLB10 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C10 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C11 BL11 BLB11 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C11 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C12 BL12 BLB12 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C12 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C13 BL13 BLB13 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C13 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C14 BL14 BLB14 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C14 WL8 WWL8 WWLB8 VDD VSS cell10t_wells
XCELL_R8C15 BL15 BLB15 WL8 WWL8 WWLB8 VDD VSS cell10t
XWELLS_R8C15 WL8 WWL8 WWLB8 VDD VSS cell10t_wells

XCELL_R9C0 BL0 BLB0 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C0 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C1 BL1 BLB1 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C1 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C2 BL2 BLB2 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C2 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C3 BL3 BLB3 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C3 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C4 BL4 BLB4 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C4 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C5 BL5 BLB5 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C5 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C6 BL6 BLB6 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C6 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C7 BL7 BLB7 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C7 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C8 BL8 BLB8 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C8 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C9 BL9 BLB9 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C9 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C10 BL10 BLB10 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C10 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C11 BL11 BLB11 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C11 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C12 BL12 BLB12 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C12 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C13 BL13 BLB13 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C13 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C14 BL14 BLB14 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C14 WL9 WWL9 WWLB9 VDD VSS cell10t_wells
XCELL_R9C15 BL15 BLB15 WL9 WWL9 WWLB9 VDD VSS cell10t
XWELLS_R9C15 WL9 WWL9 WWLB9 VDD VSS cell10t_wells

XCELL_R10C0 BL0 BLB0 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C0 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C1 BL1 BLB1 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C1 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C2 BL2 BLB2 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C2 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C3 BL3 BLB3 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C3 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C4 BL4 BLB4 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C4 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C5 BL5 BLB5 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C5 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C6 BL6 BLB6 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C6 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C7 BL7 BLB7 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C7 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C8 BL8 BLB8 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C8 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C9 BL9 BLB9 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C9 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C10 BL10 BLB10 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C10 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C11 BL11 BLB11 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C11 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C12 BL12 BLB12 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C12 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C13 BL13 BLB13 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C13 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C14 BL14 BLB14 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C14 WL10 WWL10 WWLB10 VDD VSS cell10t_wells
XCELL_R10C15 BL15 BLB15 WL10 WWL10 WWLB10 VDD VSS cell10t
XWELLS_R10C15 WL10 WWL10 WWLB10 VDD VSS cell10t_wells

XCELL_R11C0 BL0 BLB0 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C0 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C1 BL1 BLB1 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C1 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C2 BL2 BLB2 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C2 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C3 BL3 BLB3 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C3 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C4 BL4 BLB4 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C4 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C5 BL5 BLB5 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C5 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C6 BL6 BLB6 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C6 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C7 BL7 BLB7 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C7 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C8 BL8 BLB8 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C8 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C9 BL9 BLB9 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C9 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C10 BL10 BLB10 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C10 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C11 BL11 BLB11 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C11 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C12 BL12 BLB12 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C12 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C13 BL13 BLB13 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C13 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C14 BL14 BLB14 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C14 WL11 WWL11 WWLB11 VDD VSS cell10t_wells
XCELL_R11C15 BL15 BLB15 WL11 WWL11 WWLB11 VDD VSS cell10t
XWELLS_R11C15 WL11 WWL11 WWLB11 VDD VSS cell10t_wells

XCELL_R12C0 BL0 BLB0 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C0 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C1 BL1 BLB1 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C1 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C2 BL2 BLB2 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C2 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C3 BL3 BLB3 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C3 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C4 BL4 BLB4 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C4 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C5 BL5 BLB5 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C5 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C6 BL6 BLB6 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C6 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C7 BL7 BLB7 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C7 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C8 BL8 BLB8 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C8 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C9 BL9 BLB9 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C9 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C10 BL10 BLB10 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C10 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C11 BL11 BLB11 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C11 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C12 BL12 BLB12 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C12 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C13 BL13 BLB13 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C13 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C14 BL14 BLB14 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C14 WL12 WWL12 WWLB12 VDD VSS cell10t_wells
XCELL_R12C15 BL15 BLB15 WL12 WWL12 WWLB12 VDD VSS cell10t
XWELLS_R12C15 WL12 WWL12 WWLB12 VDD VSS cell10t_wells

XCELL_R13C0 BL0 BLB0 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C0 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C1 BL1 BLB1 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C1 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C2 BL2 BLB2 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C2 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C3 BL3 BLB3 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C3 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C4 BL4 BLB4 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C4 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C5 BL5 BLB5 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C5 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C6 BL6 BLB6 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C6 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C7 BL7 BLB7 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C7 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C8 BL8 BLB8 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C8 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C9 BL9 BLB9 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C9 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C10 BL10 BLB10 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C10 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C11 BL11 BLB11 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C11 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C12 BL12 BLB12 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C12 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C13 BL13 BLB13 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C13 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C14 BL14 BLB14 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C14 WL13 WWL13 WWLB13 VDD VSS cell10t_wells
XCELL_R13C15 BL15 BLB15 WL13 WWL13 WWLB13 VDD VSS cell10t
XWELLS_R13C15 WL13 WWL13 WWLB13 VDD VSS cell10t_wells

XCELL_R14C0 BL0 BLB0 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C0 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C1 BL1 BLB1 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C1 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C2 BL2 BLB2 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C2 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C3 BL3 BLB3 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C3 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C4 BL4 BLB4 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C4 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C5 BL5 BLB5 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C5 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C6 BL6 BLB6 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C6 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C7 BL7 BLB7 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C7 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C8 BL8 BLB8 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C8 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C9 BL9 BLB9 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C9 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C10 BL10 BLB10 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C10 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C11 BL11 BLB11 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C11 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C12 BL12 BLB12 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C12 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C13 BL13 BLB13 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C13 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C14 BL14 BLB14 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C14 WL14 WWL14 WWLB14 VDD VSS cell10t_wells
XCELL_R14C15 BL15 BLB15 WL14 WWL14 WWLB14 VDD VSS cell10t
XWELLS_R14C15 WL14 WWL14 WWLB14 VDD VSS cell10t_wells

XCELL_R15C0 BL0 BLB0 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C0 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C1 BL1 BLB1 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C1 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C2 BL2 BLB2 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C2 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C3 BL3 BLB3 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C3 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C4 BL4 BLB4 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C4 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C5 BL5 BLB5 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C5 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C6 BL6 BLB6 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C6 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C7 BL7 BLB7 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C7 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C8 BL8 BLB8 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C8 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C9 BL9 BLB9 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C9 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C10 BL10 BLB10 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C10 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C11 BL11 BLB11 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C11 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C12 BL12 BLB12 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C12 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C13 BL13 BLB13 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C13 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C14 BL14 BLB14 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C14 WL15 WWL15 WWLB15 VDD VSS cell10t_wells
XCELL_R15C15 BL15 BLB15 WL15 WWL15 WWLB15 VDD VSS cell10t
XWELLS_R15C15 WL15 WWL15 WWLB15 VDD VSS cell10t_wells

* ------------------------------------------------------------------------------
* Ring decoupling
* ------------------------------------------------------------------------------
* deep n-well of rows 0 and 1
XDECAP_P0 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.50 as=0.174 ad=0.174 ps=1.78 pd=1.78
* deep n-well of rows 2 and 3
XDECAP_P1 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.50 as=0.174 ad=0.174 ps=1.78 pd=1.78
* deep n-well of rows 4 and 5
XDECAP_P2 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.50 as=0.174 ad=0.174 ps=1.78 pd=1.78
* deep n-well of rows 6 and 7
XDECAP_P3 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.50 as=0.174 ad=0.174 ps=1.78 pd=1.78
* deep n-well of rows 8 and 9
XDECAP_P4 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.50 as=0.174 ad=0.174 ps=1.78 pd=1.78
* deep n-well of rows 10 and 11
XDECAP_P5 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.50 as=0.174 ad=0.174 ps=1.78 pd=1.78
* deep n-well of rows 12 and 13
XDECAP_P6 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.50 as=0.174 ad=0.174 ps=1.78 pd=1.78
* deep n-well of rows 14 and 15
XDECAP_P7 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.50 as=0.174 ad=0.174 ps=1.78 pd=1.78

* ------------------------------------------------------------------------------
* Wire
* ------------------------------------------------------------------------------
CBL0 BL0 VSS 23.5f
CBLB0 BLB0 VSS 23.5f
CBL1 BL1 VSS 23.5f
CBLB1 BLB1 VSS 23.5f
CBL2 BL2 VSS 23.5f
CBLB2 BLB2 VSS 23.5f
CBL3 BL3 VSS 23.5f
CBLB3 BLB3 VSS 23.5f
CBL4 BL4 VSS 23.5f
CBLB4 BLB4 VSS 23.5f
CBL5 BL5 VSS 23.5f
CBLB5 BLB5 VSS 23.5f
CBL6 BL6 VSS 23.5f
CBLB6 BLB6 VSS 23.5f
CBL7 BL7 VSS 23.5f
CBLB7 BLB7 VSS 23.5f
CBL8 BL8 VSS 23.5f
CBLB8 BLB8 VSS 23.5f
CBL9 BL9 VSS 23.5f
CBLB9 BLB9 VSS 23.5f
CBL10 BL10 VSS 23.5f
CBLB10 BLB10 VSS 23.5f
CBL11 BL11 VSS 23.5f
CBLB11 BLB11 VSS 23.5f
CBL12 BL12 VSS 23.5f
CBLB12 BLB12 VSS 23.5f
CBL13 BL13 VSS 23.5f
CBLB13 BLB13 VSS 23.5f
CBL14 BL14 VSS 23.5f
CBLB14 BLB14 VSS 23.5f
CBL15 BL15 VSS 23.5f
CBLB15 BLB15 VSS 23.5f
CWL0 WL0 VSS 12.8f
CWWL0 WWL0 VSS 7.5f
CWWLB0 WWLB0 VSS 6.9f
CWL1 WL1 VSS 12.8f
CWWL1 WWL1 VSS 7.5f
CWWLB1 WWLB1 VSS 6.9f
CWL2 WL2 VSS 12.8f
CWWL2 WWL2 VSS 7.5f
CWWLB2 WWLB2 VSS 6.9f
CWL3 WL3 VSS 12.8f
CWWL3 WWL3 VSS 7.5f
CWWLB3 WWLB3 VSS 6.9f
CWL4 WL4 VSS 12.8f
CWWL4 WWL4 VSS 7.5f
CWWLB4 WWLB4 VSS 6.9f
CWL5 WL5 VSS 12.8f
CWWL5 WWL5 VSS 7.5f
CWWLB5 WWLB5 VSS 6.9f
CWL6 WL6 VSS 12.8f
CWWL6 WWL6 VSS 7.5f
CWWLB6 WWLB6 VSS 6.9f
CWL7 WL7 VSS 12.8f
CWWL7 WWL7 VSS 7.5f
CWWLB7 WWLB7 VSS 6.9f
CWL8 WL8 VSS 12.8f
CWWL8 WWL8 VSS 7.5f
CWWLB8 WWLB8 VSS 6.9f
CWL9 WL9 VSS 12.8f
CWWL9 WWL9 VSS 7.5f
CWWLB9 WWLB9 VSS 6.9f
CWL10 WL10 VSS 12.8f
CWWL10 WWL10 VSS 7.5f
CWWLB10 WWLB10 VSS 6.9f
CWL11 WL11 VSS 12.8f
CWWL11 WWL11 VSS 7.5f
CWWLB11 WWLB11 VSS 6.9f
CWL12 WL12 VSS 12.8f
CWWL12 WWL12 VSS 7.5f
CWWLB12 WWLB12 VSS 6.9f
CWL13 WL13 VSS 12.8f
CWWL13 WWL13 VSS 7.5f
CWWLB13 WWLB13 VSS 6.9f
CWL14 WL14 VSS 12.8f
CWWL14 WWL14 VSS 7.5f
CWWLB14 WWLB14 VSS 6.9f
CWL15 WL15 VSS 12.8f
CWWL15 WWL15 VSS 7.5f
CWWLB15 WWLB15 VSS 6.9f

.ends array16x16

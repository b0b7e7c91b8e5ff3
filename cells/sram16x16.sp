* ------------------------------------------------------------------------------
* sram16x16.sp    patchwell-sram macro, analog top
* ------------------------------------------------------------------------------

.include array16x16.sp
.include cell10t.sp
.include cell10t_wells.sp
.include rowdec.sp
.include ctrl_buffers.sp
.include precharge.sp
.include write_driver.sp
.include sense_amp.sp

* ------------------------------------------------------------------------------
* One column of periphery
* ------------------------------------------------------------------------------

.subckt sram16x16_column BL BLB D Q PRE_B WDEN SAE VDD VSS
Xprecharge BL BLB PRE_B VDD precharge
Xwrite     BL BLB D WDEN VDD VSS write_driver
Xsense     BL BLB SAE Q VDD VSS sense_amp
.ends sram16x16_column

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

.subckt sram16x16
+ S_A0 S_A1 S_A2 S_A3 S_AB0 S_AB1 S_AB2 S_AB3
+ S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15
+ S_DB0 S_DB1 S_DB2 S_DB3 S_DB4 S_DB5 S_DB6 S_DB7 S_DB8 S_DB9 S_DB10 S_DB11 S_DB12 S_DB13 S_DB14 S_DB15
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* input buffers, address and enable complements straight to the decoder
Xbuffers
+ S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15
+ S_DB0 S_DB1 S_DB2 S_DB3 S_DB4 S_DB5 S_DB6 S_DB7 S_DB8 S_DB9 S_DB10 S_DB11 S_DB12 S_DB13 S_DB14 S_DB15
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PRE_B WLEN WWLEN WDEN SAE VDD VSS
+ ctrl_buffers

* row decoder
Xdecoder S_A0 S_A1 S_A2 S_A3 S_AB0 S_AB1 S_AB2 S_AB3 WLEN WWLEN S_WLENB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ VDD VSS rowdec

* array
Xarray
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ VDD VSS array16x16

* columns
Xcolumn0  BL0  BLB0  D0  Q0  PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn1  BL1  BLB1  D1  Q1  PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn2  BL2  BLB2  D2  Q2  PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn3  BL3  BLB3  D3  Q3  PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn4  BL4  BLB4  D4  Q4  PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn5  BL5  BLB5  D5  Q5  PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn6  BL6  BLB6  D6  Q6  PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn7  BL7  BLB7  D7  Q7  PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn8  BL8  BLB8  D8  Q8  PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn9  BL9  BLB9  D9  Q9  PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn10 BL10 BLB10 D10 Q10 PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn11 BL11 BLB11 D11 Q11 PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn12 BL12 BLB12 D12 Q12 PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn13 BL13 BLB13 D13 Q13 PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn14 BL14 BLB14 D14 Q14 PRE_B WDEN SAE VDD VSS sram16x16_column
Xcolumn15 BL15 BLB15 D15 Q15 PRE_B WDEN SAE VDD VSS sram16x16_column

* control wires, 16 columns of 5.0 um at 0.15 fF/um
CW_PRE_B PRE_B VSS 12f
CW_WDEN  WDEN  VSS 12f
CW_SAE   SAE   VSS 12f
.ends sram16x16

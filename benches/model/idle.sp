* model idle bench
* ------------------------------------------------------------------------------
* idle.sp    idle current of each periphery block
* ------------------------------------------------------------------------------
* Every block sits alone on its own VDD source, with the sequencer's idle
* outputs after reset on its 1.8 V lines (precharge on, every enable low,
* A_Q and D_Q at zero). A block's idle current is what its VDD-level nodes
* give it, averaged over the second microsecond of a transient. Its outputs
* carry no load, because the loads' own leakage is counted with those blocks.
* Inputs in the VDD domain are held low through 1 kOhm, as a buffer's pull-down
* would hold them.

VDIG       VDIG      0 1.8
VIDLE      IDLE      0 0
VIDLE_HIGH IDLE_HIGH 0 1.8

* ------------------------------------------------------------------------------
* Sequencer lines, through their output cells
* ------------------------------------------------------------------------------
XO_A0      IDLE_HIGH  0 0 VDIG VDIG S_A0      sky130_fd_sc_hd__inv_1
XO_A1      IDLE_HIGH  0 0 VDIG VDIG S_A1      sky130_fd_sc_hd__inv_1
XO_A2      IDLE_HIGH  0 0 VDIG VDIG S_A2      sky130_fd_sc_hd__inv_1
XO_A3      IDLE_HIGH  0 0 VDIG VDIG S_A3      sky130_fd_sc_hd__inv_1
XO_D0      IDLE_HIGH  0 0 VDIG VDIG S_D0      sky130_fd_sc_hd__inv_1
XO_D1      IDLE_HIGH  0 0 VDIG VDIG S_D1      sky130_fd_sc_hd__inv_1
XO_D2      IDLE_HIGH  0 0 VDIG VDIG S_D2      sky130_fd_sc_hd__inv_1
XO_D3      IDLE_HIGH  0 0 VDIG VDIG S_D3      sky130_fd_sc_hd__inv_1
XO_D4      IDLE_HIGH  0 0 VDIG VDIG S_D4      sky130_fd_sc_hd__inv_1
XO_D5      IDLE_HIGH  0 0 VDIG VDIG S_D5      sky130_fd_sc_hd__inv_1
XO_D6      IDLE_HIGH  0 0 VDIG VDIG S_D6      sky130_fd_sc_hd__inv_1
XO_D7      IDLE_HIGH  0 0 VDIG VDIG S_D7      sky130_fd_sc_hd__inv_1
XO_D8      IDLE_HIGH  0 0 VDIG VDIG S_D8      sky130_fd_sc_hd__inv_1
XO_D9      IDLE_HIGH  0 0 VDIG VDIG S_D9      sky130_fd_sc_hd__inv_1
XO_D10     IDLE_HIGH  0 0 VDIG VDIG S_D10     sky130_fd_sc_hd__inv_1
XO_D11     IDLE_HIGH  0 0 VDIG VDIG S_D11     sky130_fd_sc_hd__inv_1
XO_D12     IDLE_HIGH  0 0 VDIG VDIG S_D12     sky130_fd_sc_hd__inv_1
XO_D13     IDLE_HIGH  0 0 VDIG VDIG S_D13     sky130_fd_sc_hd__inv_1
XO_D14     IDLE_HIGH  0 0 VDIG VDIG S_D14     sky130_fd_sc_hd__inv_1
XO_D15     IDLE_HIGH  0 0 VDIG VDIG S_D15     sky130_fd_sc_hd__inv_1
XO_PRE_B   IDLE_HIGH  0 0 VDIG VDIG S_PRE_B   sky130_fd_sc_hd__inv_1
XO_WLEN    IDLE_HIGH  0 0 VDIG VDIG S_WLEN    sky130_fd_sc_hd__inv_1
XO_WWLEN   IDLE_HIGH  0 0 VDIG VDIG S_WWLEN   sky130_fd_sc_hd__inv_1
XO_WDEN    IDLE_HIGH  0 0 VDIG VDIG S_WDEN    sky130_fd_sc_hd__inv_1
XO_SAE     IDLE_HIGH  0 0 VDIG VDIG S_SAE     sky130_fd_sc_hd__inv_1

* complements
XO_AB0     IDLE       0 0 VDIG VDIG S_AB0     sky130_fd_sc_hd__inv_1
XO_AB1     IDLE       0 0 VDIG VDIG S_AB1     sky130_fd_sc_hd__inv_1
XO_AB2     IDLE       0 0 VDIG VDIG S_AB2     sky130_fd_sc_hd__inv_1
XO_AB3     IDLE       0 0 VDIG VDIG S_AB3     sky130_fd_sc_hd__inv_1
XO_DB0     IDLE       0 0 VDIG VDIG S_DB0     sky130_fd_sc_hd__inv_1
XO_DB1     IDLE       0 0 VDIG VDIG S_DB1     sky130_fd_sc_hd__inv_1
XO_DB2     IDLE       0 0 VDIG VDIG S_DB2     sky130_fd_sc_hd__inv_1
XO_DB3     IDLE       0 0 VDIG VDIG S_DB3     sky130_fd_sc_hd__inv_1
XO_DB4     IDLE       0 0 VDIG VDIG S_DB4     sky130_fd_sc_hd__inv_1
XO_DB5     IDLE       0 0 VDIG VDIG S_DB5     sky130_fd_sc_hd__inv_1
XO_DB6     IDLE       0 0 VDIG VDIG S_DB6     sky130_fd_sc_hd__inv_1
XO_DB7     IDLE       0 0 VDIG VDIG S_DB7     sky130_fd_sc_hd__inv_1
XO_DB8     IDLE       0 0 VDIG VDIG S_DB8     sky130_fd_sc_hd__inv_1
XO_DB9     IDLE       0 0 VDIG VDIG S_DB9     sky130_fd_sc_hd__inv_1
XO_DB10    IDLE       0 0 VDIG VDIG S_DB10    sky130_fd_sc_hd__inv_1
XO_DB11    IDLE       0 0 VDIG VDIG S_DB11    sky130_fd_sc_hd__inv_1
XO_DB12    IDLE       0 0 VDIG VDIG S_DB12    sky130_fd_sc_hd__inv_1
XO_DB13    IDLE       0 0 VDIG VDIG S_DB13    sky130_fd_sc_hd__inv_1
XO_DB14    IDLE       0 0 VDIG VDIG S_DB14    sky130_fd_sc_hd__inv_1
XO_DB15    IDLE       0 0 VDIG VDIG S_DB15    sky130_fd_sc_hd__inv_1
XO_PRE     IDLE       0 0 VDIG VDIG S_PRE     sky130_fd_sc_hd__inv_1
XO_WLENB   IDLE       0 0 VDIG VDIG S_WLENB   sky130_fd_sc_hd__inv_1
XO_WWLENB  IDLE       0 0 VDIG VDIG S_WWLENB  sky130_fd_sc_hd__inv_1
XO_WDENB   IDLE       0 0 VDIG VDIG S_WDENB   sky130_fd_sc_hd__inv_1
XO_SAEB    IDLE       0 0 VDIG VDIG S_SAEB    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------
VROWDEC_VDD   ROWDEC_VDD    0 {vdd}
VROWDEC_WLEN  ROWDEC_WLENS  0 0
RROWDEC_WLEN  ROWDEC_WLENS  ROWDEC_WLEN  1k
VROWDEC_WWLEN ROWDEC_WWLENS 0 0
RROWDEC_WWLEN ROWDEC_WWLENS ROWDEC_WWLEN 1k
XROWDEC S_A0 S_A1 S_A2 S_A3 S_AB0 S_AB1 S_AB2 S_AB3 ROWDEC_WLEN ROWDEC_WWLEN S_WLENB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ ROWDEC_VDD 0 rowdec

* ------------------------------------------------------------------------------
* Control buffers
* ------------------------------------------------------------------------------
VCTRL_VDD CTRL_VDD 0 {vdd}
XCTRL
+ S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15
+ S_DB0 S_DB1 S_DB2 S_DB3 S_DB4 S_DB5 S_DB6 S_DB7 S_DB8 S_DB9 S_DB10 S_DB11 S_DB12 S_DB13 S_DB14 S_DB15
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB
+ D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15
+ PRE_B WLEN WWLEN WDEN SAE CTRL_VDD 0
+ ctrl_buffers

* ------------------------------------------------------------------------------
* Precharge, on
* ------------------------------------------------------------------------------
VPRE_VDD  PRE_VDD   0 {vdd}
VPRE_PRE  PRE_PRES  0 0
RPRE_PRE  PRE_PRES  PRE_PRE_B 1k
XPRE      PRE_BL PRE_BLB PRE_PRE_B PRE_VDD precharge

* ------------------------------------------------------------------------------
* Write driver, disabled
* ------------------------------------------------------------------------------
VWRITE_VDD  WRITE_VDD   0 {vdd}
VWRITE_D    WRITE_DS    0 0
RWRITE_D    WRITE_DS    WRITE_D    1k
VWRITE_WDEN WRITE_WDENS 0 0
RWRITE_WDEN WRITE_WDENS WRITE_WDEN 1k
VWRITE_BL   WRITE_BLS   0 {vdd}
RWRITE_BL   WRITE_BLS   WRITE_BL   100
VWRITE_BLB  WRITE_BLBS  0 {vdd}
RWRITE_BLB  WRITE_BLBS  WRITE_BLB  100
XWRITE      WRITE_BL WRITE_BLB WRITE_D WRITE_WDEN WRITE_VDD 0 write_driver

* ------------------------------------------------------------------------------
* Sense amplifier, disabled
* ------------------------------------------------------------------------------
VSENSE_VDD  SENSE_VDD   0 {vdd}
VSENSE_SAE  SENSE_SAES  0 0
RSENSE_SAE  SENSE_SAES  SENSE_SAE  1k
VSENSE_BL   SENSE_BLS   0 {vdd}
RSENSE_BL   SENSE_BLS   SENSE_BL   100
VSENSE_BLB  SENSE_BLBS  0 {vdd}
RSENSE_BLB  SENSE_BLBS  SENSE_BLB  100
XSENSE      SENSE_BL SENSE_BLB SENSE_SAE SENSE_Q SENSE_VDD 0 sense_amp
CSENSE_Q    SENSE_Q     0 5f

* ------------------------------------------------------------------------------
* Starting state
* ------------------------------------------------------------------------------
.ic v(sense_q)=0 v(xsense.qb)={vdd}

.control
set num_threads=1
set ngbehavior=hsa
save i(vrowdec_vdd) i(vctrl_vdd) i(vpre_vdd)
+ i(vwrite_vdd) i(vwrite_bl) i(vwrite_blb)
+ i(vsense_vdd) i(vsense_bl) i(vsense_blb)
tran 1n 2u 0 20n
set wr_singlescale
set wr_vecnames
wrdata idle.txt i(vrowdec_vdd) i(vctrl_vdd) i(vpre_vdd)
+ i(vwrite_vdd) i(vwrite_bl) i(vwrite_blb)
+ i(vsense_vdd) i(vsense_bl) i(vsense_blb)
quit
.endc

.end

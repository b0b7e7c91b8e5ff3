* model sense bench
* ------------------------------------------------------------------------------
* sense.sp    SAE path and sense delay against split
* ------------------------------------------------------------------------------
* The sequencer's SAE and its complement leave through their inv_1 cells,
* driven as the bridges drive them: the complement's bridge switches at
* t_event and the true line's one d_inverter delay later. ctrl_buffers drives
* SAE into 16 sense amplifiers and 12 fF of wire, as in the macro.
* Each amplifier sees its own split, from 0.05 to 0.85 VDD, and each split
* is read as a 1 by one amplifier and as a 0 by the next. Every latch starts
* opposite its answer. A bitline is its lumped capacitance less the
* amplifier's own input, fed through 1 MOhm, so that it floats through the
* decision and takes the amplifier's kickback as the bitlines of a read do.
* SAE stays high for sense_high, longer than a read's, so that even the least
* split resolves.
* Filled in by the top deck: t_event, not_delay, bridge_edge, sense_high,
* cbl_lump.

VDD        VDD       0 {vdd}
VDIG       VDIG      0 1.8
VIDLE      IDLE      0 0
VIDLE_HIGH IDLE_HIGH 0 1.8

* ------------------------------------------------------------------------------
* Bridges of SAE
* ------------------------------------------------------------------------------
VO_SAE  O_SAE  0 PWL(0 0 {t_event} 0 {t_event + bridge_edge} 1.8
+ {t_event + sense_high} 1.8 {t_event + sense_high + bridge_edge} 0)
VO_SAEB O_SAEB 0 PWL(0 1.8 {t_event + not_delay} 1.8 {t_event + not_delay + bridge_edge} 0
+ {t_event + not_delay + sense_high} 0 {t_event + not_delay + sense_high + bridge_edge} 1.8)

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
XO_SAE     O_SAEB     0 0 VDIG VDIG S_SAE     sky130_fd_sc_hd__inv_1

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
XO_SAEB    O_SAE      0 0 VDIG VDIG S_SAEB    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Buffers
* ------------------------------------------------------------------------------
XBUFFERS
+ S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15
+ S_DB0 S_DB1 S_DB2 S_DB3 S_DB4 S_DB5 S_DB6 S_DB7 S_DB8 S_DB9 S_DB10 S_DB11 S_DB12 S_DB13 S_DB14 S_DB15
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB
+ D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15
+ PRE_B WLEN WWLEN WDEN SAE VDD 0
+ ctrl_buffers
CW_SAE SAE 0 12f

* ------------------------------------------------------------------------------
* Amplifiers
* ------------------------------------------------------------------------------
* reads 1, split 0.05 VDD
VBL0   BL0S  0 {vdd}
RBL0   BL0S  BL0  1meg
CBL0   BL0   0 {cbl_lump}
VBLB0  BLB0S 0 {vdd*0.95}
RBLB0  BLB0S BLB0 1meg
CBLB0  BLB0  0 {cbl_lump}
XSENSE0   BL0 BLB0 SAE Q0 VDD 0 sense_amp
CQ0     Q0    0 5f

* reads 0, split 0.05 VDD
VBL1   BL1S  0 {vdd*0.95}
RBL1   BL1S  BL1  1meg
CBL1   BL1   0 {cbl_lump}
VBLB1  BLB1S 0 {vdd}
RBLB1  BLB1S BLB1 1meg
CBLB1  BLB1  0 {cbl_lump}
XSENSE1   BL1 BLB1 SAE Q1 VDD 0 sense_amp
CQ1     Q1    0 5f

* reads 1, split 0.08 VDD
VBL2   BL2S  0 {vdd}
RBL2   BL2S  BL2  1meg
CBL2   BL2   0 {cbl_lump}
VBLB2  BLB2S 0 {vdd*0.92}
RBLB2  BLB2S BLB2 1meg
CBLB2  BLB2  0 {cbl_lump}
XSENSE2   BL2 BLB2 SAE Q2 VDD 0 sense_amp
CQ2     Q2    0 5f

* reads 0, split 0.08 VDD
VBL3   BL3S  0 {vdd*0.92}
RBL3   BL3S  BL3  1meg
CBL3   BL3   0 {cbl_lump}
VBLB3  BLB3S 0 {vdd}
RBLB3  BLB3S BLB3 1meg
CBLB3  BLB3  0 {cbl_lump}
XSENSE3   BL3 BLB3 SAE Q3 VDD 0 sense_amp
CQ3     Q3    0 5f

* reads 1, split 0.12 VDD
VBL4   BL4S  0 {vdd}
RBL4   BL4S  BL4  1meg
CBL4   BL4   0 {cbl_lump}
VBLB4  BLB4S 0 {vdd*0.88}
RBLB4  BLB4S BLB4 1meg
CBLB4  BLB4  0 {cbl_lump}
XSENSE4   BL4 BLB4 SAE Q4 VDD 0 sense_amp
CQ4     Q4    0 5f

* reads 0, split 0.12 VDD
VBL5   BL5S  0 {vdd*0.88}
RBL5   BL5S  BL5  1meg
CBL5   BL5   0 {cbl_lump}
VBLB5  BLB5S 0 {vdd}
RBLB5  BLB5S BLB5 1meg
CBLB5  BLB5  0 {cbl_lump}
XSENSE5   BL5 BLB5 SAE Q5 VDD 0 sense_amp
CQ5     Q5    0 5f

* reads 1, split 0.18 VDD
VBL6   BL6S  0 {vdd}
RBL6   BL6S  BL6  1meg
CBL6   BL6   0 {cbl_lump}
VBLB6  BLB6S 0 {vdd*0.82}
RBLB6  BLB6S BLB6 1meg
CBLB6  BLB6  0 {cbl_lump}
XSENSE6   BL6 BLB6 SAE Q6 VDD 0 sense_amp
CQ6     Q6    0 5f

* reads 0, split 0.18 VDD
VBL7   BL7S  0 {vdd*0.82}
RBL7   BL7S  BL7  1meg
CBL7   BL7   0 {cbl_lump}
VBLB7  BLB7S 0 {vdd}
RBLB7  BLB7S BLB7 1meg
CBLB7  BLB7  0 {cbl_lump}
XSENSE7   BL7 BLB7 SAE Q7 VDD 0 sense_amp
CQ7     Q7    0 5f

* reads 1, split 0.27 VDD
VBL8   BL8S  0 {vdd}
RBL8   BL8S  BL8  1meg
CBL8   BL8   0 {cbl_lump}
VBLB8  BLB8S 0 {vdd*0.73}
RBLB8  BLB8S BLB8 1meg
CBLB8  BLB8  0 {cbl_lump}
XSENSE8   BL8 BLB8 SAE Q8 VDD 0 sense_amp
CQ8     Q8    0 5f

* reads 0, split 0.27 VDD
VBL9   BL9S  0 {vdd*0.73}
RBL9   BL9S  BL9  1meg
CBL9   BL9   0 {cbl_lump}
VBLB9  BLB9S 0 {vdd}
RBLB9  BLB9S BLB9 1meg
CBLB9  BLB9  0 {cbl_lump}
XSENSE9   BL9 BLB9 SAE Q9 VDD 0 sense_amp
CQ9     Q9    0 5f

* reads 1, split 0.40 VDD
VBL10  BL10S  0 {vdd}
RBL10  BL10S  BL10  1meg
CBL10  BL10   0 {cbl_lump}
VBLB10 BLB10S 0 {vdd*0.60}
RBLB10 BLB10S BLB10 1meg
CBLB10 BLB10  0 {cbl_lump}
XSENSE10  BL10 BLB10 SAE Q10 VDD 0 sense_amp
CQ10    Q10    0 5f

* reads 0, split 0.40 VDD
VBL11  BL11S  0 {vdd*0.60}
RBL11  BL11S  BL11  1meg
CBL11  BL11   0 {cbl_lump}
VBLB11 BLB11S 0 {vdd}
RBLB11 BLB11S BLB11 1meg
CBLB11 BLB11  0 {cbl_lump}
XSENSE11  BL11 BLB11 SAE Q11 VDD 0 sense_amp
CQ11    Q11    0 5f

* reads 1, split 0.60 VDD
VBL12  BL12S  0 {vdd}
RBL12  BL12S  BL12  1meg
CBL12  BL12   0 {cbl_lump}
VBLB12 BLB12S 0 {vdd*0.40}
RBLB12 BLB12S BLB12 1meg
CBLB12 BLB12  0 {cbl_lump}
XSENSE12  BL12 BLB12 SAE Q12 VDD 0 sense_amp
CQ12    Q12    0 5f

* reads 0, split 0.60 VDD
VBL13  BL13S  0 {vdd*0.40}
RBL13  BL13S  BL13  1meg
CBL13  BL13   0 {cbl_lump}
VBLB13 BLB13S 0 {vdd}
RBLB13 BLB13S BLB13 1meg
CBLB13 BLB13  0 {cbl_lump}
XSENSE13  BL13 BLB13 SAE Q13 VDD 0 sense_amp
CQ13    Q13    0 5f

* reads 1, split 0.85 VDD
VBL14  BL14S  0 {vdd}
RBL14  BL14S  BL14  1meg
CBL14  BL14   0 {cbl_lump}
VBLB14 BLB14S 0 {vdd*0.15}
RBLB14 BLB14S BLB14 1meg
CBLB14 BLB14  0 {cbl_lump}
XSENSE14  BL14 BLB14 SAE Q14 VDD 0 sense_amp
CQ14    Q14    0 5f

* reads 0, split 0.85 VDD
VBL15  BL15S  0 {vdd*0.15}
RBL15  BL15S  BL15  1meg
CBL15  BL15   0 {cbl_lump}
VBLB15 BLB15S 0 {vdd}
RBLB15 BLB15S BLB15 1meg
CBLB15 BLB15  0 {cbl_lump}
XSENSE15  BL15 BLB15 SAE Q15 VDD 0 sense_amp
CQ15    Q15    0 5f

* ------------------------------------------------------------------------------
* Starting state, every latch opposite its answer
* ------------------------------------------------------------------------------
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

.control
set num_threads=1
set ngbehavior=hsa
save v(s_sae) v(sae)
+ v(bl0) v(blb0) v(q0) v(bl1) v(blb1) v(q1) v(bl2) v(blb2) v(q2) v(bl3) v(blb3) v(q3)
+ v(bl4) v(blb4) v(q4) v(bl5) v(blb5) v(q5) v(bl6) v(blb6) v(q6) v(bl7) v(blb7) v(q7)
+ v(bl8) v(blb8) v(q8) v(bl9) v(blb9) v(q9) v(bl10) v(blb10) v(q10) v(bl11) v(blb11) v(q11)
+ v(bl12) v(blb12) v(q12) v(bl13) v(blb13) v(q13) v(bl14) v(blb14) v(q14) v(bl15) v(blb15) v(q15)
tran 10p 80n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata sense.txt v(s_sae) v(sae)
+ v(bl0) v(blb0) v(q0) v(bl1) v(blb1) v(q1) v(bl2) v(blb2) v(q2) v(bl3) v(blb3) v(q3)
+ v(bl4) v(blb4) v(q4) v(bl5) v(blb5) v(q5) v(bl6) v(blb6) v(q6) v(bl7) v(blb7) v(q7)
+ v(bl8) v(blb8) v(q8) v(bl9) v(blb9) v(q9) v(bl10) v(blb10) v(q10) v(bl11) v(blb11) v(q11)
+ v(bl12) v(blb12) v(q12) v(bl13) v(blb13) v(q13) v(bl14) v(blb14) v(q14) v(bl15) v(blb15) v(q15)
quit
.endc

.end

* model word-line bench
* ------------------------------------------------------------------------------
* word_line.sp    WLEN line to the word line of a loaded row
* ------------------------------------------------------------------------------
* The sequencer's WLEN and its complement leave through their inv_1 cells,
* driven as the bridges drive them: the complement's bridge switches at
* t_event and the true line's one d_inverter delay later, each with the
* bridges' edge. A_Q is 0, so row 0 is selected. It carries 16 cells with
* their wells views, a checkerboard, and the array's wire on each line. The
* bitlines are held at VDD, and the other rows carry no load.
* Filled in by the top deck: t_event, not_delay, bridge_edge, word_line_high.

VDD        VDD       0 {vdd}
VDIG       VDIG      0 1.8
VIDLE      IDLE      0 0
VIDLE_HIGH IDLE_HIGH 0 1.8

* ------------------------------------------------------------------------------
* Bridges of WLEN
* ------------------------------------------------------------------------------
VO_WLEN  O_WLEN  0 PWL(0 0 {t_event} 0 {t_event + bridge_edge} 1.8
+ {t_event + word_line_high} 1.8 {t_event + word_line_high + bridge_edge} 0)
VO_WLENB O_WLENB 0 PWL(0 1.8 {t_event + not_delay} 1.8 {t_event + not_delay + bridge_edge} 0
+ {t_event + not_delay + word_line_high} 0 {t_event + not_delay + word_line_high + bridge_edge} 1.8)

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
XO_WLEN    O_WLENB    0 0 VDIG VDIG S_WLEN    sky130_fd_sc_hd__inv_1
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
XO_WLENB   O_WLEN     0 0 VDIG VDIG S_WLENB   sky130_fd_sc_hd__inv_1
XO_WWLENB  IDLE       0 0 VDIG VDIG S_WWLENB  sky130_fd_sc_hd__inv_1
XO_WDENB   IDLE       0 0 VDIG VDIG S_WDENB   sky130_fd_sc_hd__inv_1
XO_SAEB    IDLE       0 0 VDIG VDIG S_SAEB    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Buffers and decoder
* ------------------------------------------------------------------------------
XBUFFERS
+ S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15
+ S_DB0 S_DB1 S_DB2 S_DB3 S_DB4 S_DB5 S_DB6 S_DB7 S_DB8 S_DB9 S_DB10 S_DB11 S_DB12 S_DB13 S_DB14 S_DB15
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB
+ D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15
+ PRE_B WLEN WWLEN WDEN SAE VDD 0
+ ctrl_buffers

XDECODER S_A0 S_A1 S_A2 S_A3 S_AB0 S_AB1 S_AB2 S_AB3 WLEN WWLEN S_WLENB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ VDD 0 rowdec

* ------------------------------------------------------------------------------
* Row 0
* ------------------------------------------------------------------------------
VROW_BL    ROW_BLS   0 {vdd}
RROW_BL    ROW_BLS   ROW_BL   100
VROW_BLB   ROW_BLBS  0 {vdd}
RROW_BLB   ROW_BLBS  ROW_BLB  100

XCELL_R0C0   ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C0  WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C1   ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C1  WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C2   ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C2  WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C3   ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C3  WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C4   ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C4  WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C5   ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C5  WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C6   ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C6  WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C7   ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C7  WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C8   ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C8  WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C9   ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C9  WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C10  ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C10 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C11  ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C11 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C12  ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C12 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C13  ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C13 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C14  ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C14 WL0 WWL0 WWLB0 VDD 0 cell10t_wells
XCELL_R0C15  ROW_BL ROW_BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS_R0C15 WL0 WWL0 WWLB0 VDD 0 cell10t_wells

CW_WL0     WL0       0 17.0f
CW_WWL0    WWL0      0 17.4f
CW_WWLB0   WWLB0     0 11.7f

* ------------------------------------------------------------------------------
* Starting state, a checkerboard
* ------------------------------------------------------------------------------
.ic v(xcell_r0c0.q)={vdd} v(xcell_r0c0.qb)=0
.ic v(xcell_r0c1.q)=0 v(xcell_r0c1.qb)={vdd}
.ic v(xcell_r0c2.q)={vdd} v(xcell_r0c2.qb)=0
.ic v(xcell_r0c3.q)=0 v(xcell_r0c3.qb)={vdd}
.ic v(xcell_r0c4.q)={vdd} v(xcell_r0c4.qb)=0
.ic v(xcell_r0c5.q)=0 v(xcell_r0c5.qb)={vdd}
.ic v(xcell_r0c6.q)={vdd} v(xcell_r0c6.qb)=0
.ic v(xcell_r0c7.q)=0 v(xcell_r0c7.qb)={vdd}
.ic v(xcell_r0c8.q)={vdd} v(xcell_r0c8.qb)=0
.ic v(xcell_r0c9.q)=0 v(xcell_r0c9.qb)={vdd}
.ic v(xcell_r0c10.q)={vdd} v(xcell_r0c10.qb)=0
.ic v(xcell_r0c11.q)=0 v(xcell_r0c11.qb)={vdd}
.ic v(xcell_r0c12.q)={vdd} v(xcell_r0c12.qb)=0
.ic v(xcell_r0c13.q)=0 v(xcell_r0c13.qb)={vdd}
.ic v(xcell_r0c14.q)={vdd} v(xcell_r0c14.qb)=0
.ic v(xcell_r0c15.q)=0 v(xcell_r0c15.qb)={vdd}

.control
set num_threads=1
set ngbehavior=hsa
save v(s_wlen) v(wlen) v(wl0)
tran 10p 80n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata word_line.txt v(s_wlen) v(wlen) v(wl0)
quit
.endc

.end

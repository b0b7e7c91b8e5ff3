* model bitline bench
* ------------------------------------------------------------------------------
* bitline.sp    bitline and word-line capacitance by charge
* ------------------------------------------------------------------------------
* Each line is stepped through 100 Ohm and its capacitance is the charge that
* its source delivers over the voltage that the line moves. The current that
* flows before the step and after it settles is taken out, because the cells'
* read current and the forward-biased access bodies draw it as DC.
* The bitline steps down from VDD, as in a read, and carries what the array
* gives it: 16 cells with their wells views on idle rows, its precharge (off),
* write driver and sense amplifier (disabled) and 28.8 fF of wire. A bitline
* with the sense amplifier alone gives the amplifier's share, which the sense
* bench takes out of its lumped bitlines. The word line steps up from 0 and
* carries 16 cells with their wells views and 17.0 fF of wire.

* ------------------------------------------------------------------------------
* Bitline of one column
* ------------------------------------------------------------------------------
VCOLUMN_VDD  COLUMN_VDD   0 {vdd}
VCOLUMN_BL   COLUMN_BLS   0 PWL(0 {vdd} 5n {vdd} 6n {0.75*vdd})
RCOLUMN_BL   COLUMN_BLS   COLUMN_BL   100
VCOLUMN_BLB  COLUMN_BLBS  0 {vdd}
RCOLUMN_BLB  COLUMN_BLBS  COLUMN_BLB  100
VIDLE_WL     IDLE_WLS     0 0
RIDLE_WL     IDLE_WLS     IDLE_WL     100
VIDLE_WWL    IDLE_WWLS    0 0
RIDLE_WWL    IDLE_WWLS    IDLE_WWL    100
VIDLE_WWLB   IDLE_WWLBS   0 {vdd}
RIDLE_WWLB   IDLE_WWLBS   IDLE_WWLB   100
VCOLUMN_PRE  COLUMN_PRES  0 {vdd}
RCOLUMN_PRE  COLUMN_PRES  COLUMN_PRE_B 1k
VCOLUMN_OFF  COLUMN_OFFS  0 0
RCOLUMN_D    COLUMN_OFFS  COLUMN_D    1k
RCOLUMN_WDEN COLUMN_OFFS  COLUMN_WDEN 1k
RCOLUMN_SAE  COLUMN_OFFS  COLUMN_SAE  1k

XCOLUMN_R0       COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R0  IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R1       COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R1  IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R2       COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R2  IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R3       COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R3  IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R4       COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R4  IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R5       COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R5  IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R6       COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R6  IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R7       COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R7  IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R8       COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R8  IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R9       COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R9  IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R10      COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R10 IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R11      COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R11 IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R12      COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R12 IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R13      COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R13 IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R14      COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R14 IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells
XCOLUMN_R15      COLUMN_BL COLUMN_BLB IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t
XCOLUMN_WELLS_R15 IDLE_WL IDLE_WWL IDLE_WWLB COLUMN_VDD 0 cell10t_wells

XCOLUMN_PRECHARGE COLUMN_BL COLUMN_BLB COLUMN_PRE_B COLUMN_VDD precharge
XCOLUMN_WRITE     COLUMN_BL COLUMN_BLB COLUMN_D COLUMN_WDEN COLUMN_VDD 0 write_driver
XCOLUMN_SENSE     COLUMN_BL COLUMN_BLB COLUMN_SAE COLUMN_Q COLUMN_VDD 0 sense_amp
CCOLUMN_Q         COLUMN_Q   0 5f
CW_COLUMN_BL      COLUMN_BL  0 28.8f
CW_COLUMN_BLB     COLUMN_BLB 0 28.8f

* ------------------------------------------------------------------------------
* Bitline with the sense amplifier alone
* ------------------------------------------------------------------------------
VSOLO_VDD   SOLO_VDD   0 {vdd}
VSOLO_BL    SOLO_BLS   0 PWL(0 {vdd} 5n {vdd} 6n {0.75*vdd})
RSOLO_BL    SOLO_BLS   SOLO_BL   100
VSOLO_BLB   SOLO_BLBS  0 {vdd}
RSOLO_BLB   SOLO_BLBS  SOLO_BLB  100
VSOLO_SAE   SOLO_SAES  0 0
RSOLO_SAE   SOLO_SAES  SOLO_SAE  1k
XSOLO_SENSE SOLO_BL SOLO_BLB SOLO_SAE SOLO_Q SOLO_VDD 0 sense_amp
CSOLO_Q     SOLO_Q     0 5f

* ------------------------------------------------------------------------------
* Word line of one row
* ------------------------------------------------------------------------------
VROW_VDD   ROW_VDD    0 {vdd}
VROW_WL    ROW_WLS    0 PWL(0 0 5n 0 6n {vdd})
RROW_WL    ROW_WLS    ROW_WL    100
VROW_WWL   ROW_WWLS   0 0
RROW_WWL   ROW_WWLS   ROW_WWL   100
VROW_WWLB  ROW_WWLBS  0 {vdd}
RROW_WWLB  ROW_WWLBS  ROW_WWLB  100
VROW_BL    ROW_BLS    0 {vdd}
RROW_BL    ROW_BLS    ROW_BL    100
VROW_BLB   ROW_BLBS   0 {vdd}
RROW_BLB   ROW_BLBS   ROW_BLB   100

XROW_C0       ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C0  ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C1       ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C1  ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C2       ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C2  ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C3       ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C3  ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C4       ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C4  ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C5       ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C5  ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C6       ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C6  ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C7       ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C7  ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C8       ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C8  ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C9       ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C9  ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C10      ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C10 ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C11      ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C11 ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C12      ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C12 ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C13      ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C13 ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C14      ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C14 ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells
XROW_C15      ROW_BL ROW_BLB ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t
XROW_WELLS_C15 ROW_WL ROW_WWL ROW_WWLB ROW_VDD 0 cell10t_wells

CW_ROW_WL   ROW_WL   0 17.0f
CW_ROW_WWL  ROW_WWL  0 17.4f
CW_ROW_WWLB ROW_WWLB 0 11.7f

* ------------------------------------------------------------------------------
* Starting state, a checkerboard
* ------------------------------------------------------------------------------
.ic v(xcolumn_r0.q)={vdd} v(xcolumn_r0.qb)=0
.ic v(xcolumn_r1.q)=0 v(xcolumn_r1.qb)={vdd}
.ic v(xcolumn_r2.q)={vdd} v(xcolumn_r2.qb)=0
.ic v(xcolumn_r3.q)=0 v(xcolumn_r3.qb)={vdd}
.ic v(xcolumn_r4.q)={vdd} v(xcolumn_r4.qb)=0
.ic v(xcolumn_r5.q)=0 v(xcolumn_r5.qb)={vdd}
.ic v(xcolumn_r6.q)={vdd} v(xcolumn_r6.qb)=0
.ic v(xcolumn_r7.q)=0 v(xcolumn_r7.qb)={vdd}
.ic v(xcolumn_r8.q)={vdd} v(xcolumn_r8.qb)=0
.ic v(xcolumn_r9.q)=0 v(xcolumn_r9.qb)={vdd}
.ic v(xcolumn_r10.q)={vdd} v(xcolumn_r10.qb)=0
.ic v(xcolumn_r11.q)=0 v(xcolumn_r11.qb)={vdd}
.ic v(xcolumn_r12.q)={vdd} v(xcolumn_r12.qb)=0
.ic v(xcolumn_r13.q)=0 v(xcolumn_r13.qb)={vdd}
.ic v(xcolumn_r14.q)={vdd} v(xcolumn_r14.qb)=0
.ic v(xcolumn_r15.q)=0 v(xcolumn_r15.qb)={vdd}
.ic v(xrow_c0.q)={vdd} v(xrow_c0.qb)=0
.ic v(xrow_c1.q)=0 v(xrow_c1.qb)={vdd}
.ic v(xrow_c2.q)={vdd} v(xrow_c2.qb)=0
.ic v(xrow_c3.q)=0 v(xrow_c3.qb)={vdd}
.ic v(xrow_c4.q)={vdd} v(xrow_c4.qb)=0
.ic v(xrow_c5.q)=0 v(xrow_c5.qb)={vdd}
.ic v(xrow_c6.q)={vdd} v(xrow_c6.qb)=0
.ic v(xrow_c7.q)=0 v(xrow_c7.qb)={vdd}
.ic v(xrow_c8.q)={vdd} v(xrow_c8.qb)=0
.ic v(xrow_c9.q)=0 v(xrow_c9.qb)={vdd}
.ic v(xrow_c10.q)={vdd} v(xrow_c10.qb)=0
.ic v(xrow_c11.q)=0 v(xrow_c11.qb)={vdd}
.ic v(xrow_c12.q)={vdd} v(xrow_c12.qb)=0
.ic v(xrow_c13.q)=0 v(xrow_c13.qb)={vdd}
.ic v(xrow_c14.q)={vdd} v(xrow_c14.qb)=0
.ic v(xrow_c15.q)=0 v(xrow_c15.qb)={vdd}
.ic v(column_q)=0 v(xcolumn_sense.qb)={vdd}
.ic v(solo_q)=0   v(xsolo_sense.qb)={vdd}

.control
set num_threads=1
set ngbehavior=hsa
save i(vcolumn_bl) v(column_bl) i(vsolo_bl) v(solo_bl) i(vrow_wl) v(row_wl)
tran 10p 40n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata bitline.txt i(vcolumn_bl) v(column_bl) i(vsolo_bl) v(solo_bl) i(vrow_wl) v(row_wl)
quit
.endc

.end

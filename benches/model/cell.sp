* model cell bench
* ------------------------------------------------------------------------------
* cell.sp    cell read current and hold leakage
* ------------------------------------------------------------------------------
* Three cells with their wells views, each on its own supply. Two read with
* WL at VDD and both bitlines held at VDD, one holding a 1 (BLB draws) and one
* a 0 (BL draws). The third is idle on precharged bitlines. Its leakage is
* everything that the VDD-level nodes give it (VDD, BL, BLB and WWLB, which
* rowdec holds at VDD), averaged over the second microsecond of a transient.
* The read current is averaged from 2 ns after WL rises for 20 ns, about the
* time that a read develops its split, in a run of its own with fine steps.

* ------------------------------------------------------------------------------
* Reading a 1
* ------------------------------------------------------------------------------
VONE_VDD   ONE_VDD    0 {vdd}
VONE_WL    ONE_WLS    0 PWL(0 0 5n 0 6n {vdd})
RONE_WL    ONE_WLS    ONE_WL    1k
VONE_WWL   ONE_WWLS   0 0
RONE_WWL   ONE_WWLS   ONE_WWL   1k
VONE_WWLB  ONE_WWLBS  0 {vdd}
RONE_WWLB  ONE_WWLBS  ONE_WWLB  1k
VONE_BL    ONE_BLS    0 {vdd}
RONE_BL    ONE_BLS    ONE_BL    100
VONE_BLB   ONE_BLBS   0 {vdd}
RONE_BLB   ONE_BLBS   ONE_BLB   100
XONE       ONE_BL ONE_BLB ONE_WL ONE_WWL ONE_WWLB ONE_VDD 0 cell10t
XONE_WELLS ONE_WL ONE_WWL ONE_WWLB ONE_VDD 0 cell10t_wells

* ------------------------------------------------------------------------------
* Reading a 0
* ------------------------------------------------------------------------------
VZERO_VDD   ZERO_VDD    0 {vdd}
VZERO_WL    ZERO_WLS    0 PWL(0 0 5n 0 6n {vdd})
RZERO_WL    ZERO_WLS    ZERO_WL    1k
VZERO_WWL   ZERO_WWLS   0 0
RZERO_WWL   ZERO_WWLS   ZERO_WWL   1k
VZERO_WWLB  ZERO_WWLBS  0 {vdd}
RZERO_WWLB  ZERO_WWLBS  ZERO_WWLB  1k
VZERO_BL    ZERO_BLS    0 {vdd}
RZERO_BL    ZERO_BLS    ZERO_BL    100
VZERO_BLB   ZERO_BLBS   0 {vdd}
RZERO_BLB   ZERO_BLBS   ZERO_BLB   100
XZERO       ZERO_BL ZERO_BLB ZERO_WL ZERO_WWL ZERO_WWLB ZERO_VDD 0 cell10t
XZERO_WELLS ZERO_WL ZERO_WWL ZERO_WWLB ZERO_VDD 0 cell10t_wells

* ------------------------------------------------------------------------------
* Holding
* ------------------------------------------------------------------------------
VHOLD_VDD   HOLD_VDD    0 {vdd}
VHOLD_WL    HOLD_WLS    0 0
RHOLD_WL    HOLD_WLS    HOLD_WL    1k
VHOLD_WWL   HOLD_WWLS   0 0
RHOLD_WWL   HOLD_WWLS   HOLD_WWL   1k
VHOLD_WWLB  HOLD_WWLBS  0 {vdd}
RHOLD_WWLB  HOLD_WWLBS  HOLD_WWLB  1k
VHOLD_BL    HOLD_BLS    0 {vdd}
RHOLD_BL    HOLD_BLS    HOLD_BL    100
VHOLD_BLB   HOLD_BLBS   0 {vdd}
RHOLD_BLB   HOLD_BLBS   HOLD_BLB   100
XHOLD       HOLD_BL HOLD_BLB HOLD_WL HOLD_WWL HOLD_WWLB HOLD_VDD 0 cell10t
XHOLD_WELLS HOLD_WL HOLD_WWL HOLD_WWLB HOLD_VDD 0 cell10t_wells

* ------------------------------------------------------------------------------
* Starting state
* ------------------------------------------------------------------------------
.ic v(xone.q)={vdd}  v(xone.qb)=0
.ic v(xzero.q)=0     v(xzero.qb)={vdd}
.ic v(xhold.q)={vdd} v(xhold.qb)=0

.control
set num_threads=1
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
save i(vone_blb) i(vzero_bl) v(xone.q) v(xzero.q)
tran 10p 60n 0 0.1n
wrdata cell_read.txt i(vone_blb) i(vzero_bl) v(xone.q) v(xzero.q)
save i(vhold_vdd) i(vhold_bl) i(vhold_blb) i(vhold_wwlb) v(xhold.q)
tran 1n 2u 0 20n
wrdata cell_hold.txt i(vhold_vdd) i(vhold_bl) i(vhold_blb) i(vhold_wwlb) v(xhold.q)
quit
.endc

.end

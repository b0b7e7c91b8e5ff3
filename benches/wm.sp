* wm bench
* ------------------------------------------------------------------------------
* wm.sp    write margin of one cell
* ------------------------------------------------------------------------------
* The write curve is Q against a forced QB with WL and WWL high, WWLB low and
* BL held low. The hold curve is QB against a forced Q with every line back in
* hold. measure/wm.py takes the smallest square between them (Variation-
* tolerant sub-threshold SRAM cell design technique, Section 4E). Both curves
* come from the same mismatch sample.

.param vdd=0.6
.csparam vtop={vdd}

* ------------------------------------------------------------------------------
* Write biasing
* ------------------------------------------------------------------------------
VDD    VDD   0     {vdd}
VBL    BLS   0     0
RBL    BLS   BL    1k
VBLB   BLBS  0     {vdd}
RBLB   BLBS  BLB   1k
VWL    WLS   0     {vdd}
RWL    WLS   WL    1k
VWWL   WWLS  0     {vdd}
RWWL   WWLS  WWL   1k
VWWLB  WWLBS 0     0
RWWLB  WWLBS WWLB  1k

XCELL  BL BLB WL WWL WWLB VDD 0 cell10t
XWELLS WL WWL WWLB VDD 0 cell10t_wells

* ------------------------------------------------------------------------------
* Forcing sources
* ------------------------------------------------------------------------------
VFQB   FQB   0     0
RFQB   XCELL.QB FQB 1e15
VFQ    FQ    0     0
RFQ    XCELL.Q  FQ  1e15

.control
set num_threads=1
set wr_singlescale
set top = $&vtop

* write curve: QB forced
alter rfqb 1
dc vfqb 0 $top 1m
wrdata wm_write.dat v(xcell.q)

* hold curve: Q forced
alter rfqb 1e15
alter rfq 1
alter vbl dc = $top
alter vwl dc = 0
alter vwwl dc = 0
alter vwwlb dc = $top
dc vfq 0 $top 1m
wrdata wm_hold.dat v(xcell.qb)
.endc

.end

* snm: hold butterfly of one cell
* ------------------------------------------------------------------------------
* snm.sp    hold butterfly of one cell
* ------------------------------------------------------------------------------
* Each half-cell curve is taken by forcing one storage node through 1 ohm
* while the other forcing resistor is opened to 1e15 ohm, so both curves come
* from the same mismatch sample. measure/snm.py reads the two files.

.param vdd=0.6
.csparam vtop={vdd}

* ------------------------------------------------------------------------------
* Hold biasing
* ------------------------------------------------------------------------------
VDD    VDD  0    {vdd}
VBL    BLS  0    {vdd}
RBL    BLS  BL   1k
VBLB   BLBS 0    {vdd}
RBLB   BLBS BLB  1k
VWL    WLS  0    0
RWL    WLS  WL   1k
VWWL   WWLS 0    0
RWWL   WWLS WWL  1k
VWWLB  WWLBS 0   {vdd}
RWWLB  WWLBS WWLB 1k

XCELL  BL BLB WL WWL WWLB VDD 0 cell10t
XWELLS WL WWL WWLB VDD 0 cell10t_wells

* ------------------------------------------------------------------------------
* Forcing sources
* ------------------------------------------------------------------------------
VFQB   FQB  0    0
RFQB   XCELL.QB FQB 1e15
VFQ    FQ   0    0
RFQ    XCELL.Q  FQ  1e15

.control
set num_threads=1
set wr_singlescale
set top = $&vtop

* Q side: QB forced
alter rfqb 1
dc vfqb 0 $top 1m
wrdata snm_q.dat v(xcell.q)

* QB side: Q forced
alter rfqb 1e15
alter rfq 1
dc vfq 0 $top 1m
wrdata snm_qb.dat v(xcell.qb)
.endc

.end

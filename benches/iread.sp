* iread bench
* ------------------------------------------------------------------------------
* iread.sp    bitline split of one cell read
* ------------------------------------------------------------------------------
* The cell holds Q = 0, so BL discharges through MN5 and MN7 while BLB only
* sees the leakage of MN6. Both bitlines start precharged by .ic and float.

.param vdd=0.6
.param tread=18n
.csparam vtop={vdd}
.csparam tread={tread}

* ------------------------------------------------------------------------------
* Supply and row lines
* ------------------------------------------------------------------------------
VDD    VDD   0     {vdd}
VWL    WLS   0     PWL(0 0 5n 0 7n {vdd})
RWL    WLS   WL    2k
VWWL   WWLS  0     0
RWWL   WWLS  WWL   1k
VWWLB  WWLBS 0     {vdd}
RWWLB  WWLBS WWLB  1k

* ------------------------------------------------------------------------------
* Cell on a 40 fF bitline pair
* ------------------------------------------------------------------------------
XCELL  BL BLB WL WWL WWLB VDD 0 cell10t
XWELLS WL WWL WWLB VDD 0 cell10t_wells
CBL    BL    0     40f
CBLB   BLB   0     40f

.ic v(bl)={vdd} v(blb)={vdd} v(xcell.q)=0 v(xcell.qb)={vdd}

.control
save v(bl) v(blb) v(wl)
tran 20p 40n 0 50p
let wl90 = 0.9 * vtop
meas tran twl when v(wl)=$&wl90 rise=1
let tsplit = twl + tread
let split_v = v(blb) - v(bl)
meas tran split find split_v at=$&tsplit
let split_mv = split * 1000
print split_mv
.endc

.end

* iread: bitline split of one cell read
* ------------------------------------------------------------------------------
* iread.sp    bitline split of one cell read
* ------------------------------------------------------------------------------
* The cell holds Q = 1, so BLB discharges through MN6 and MN8 while BL only
* sees the leakage of MN5, and split_mv = BL - BLB is positive for a correct
* read. Both bitlines start precharged by .ic and float, and are sensed 18 ns
* after WL reaches 90 %.

.param vdd   = 0.6
.param tread = 18n
.param cbl   = 40f
.csparam vtop  = {vdd}
.csparam tread = {tread}
.csparam cbl   = {cbl}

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
CBL    BL    0     {cbl}
CBLB   BLB   0     {cbl}

.ic v(bl)={vdd} v(blb)={vdd} v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
save v(bl) v(blb) v(wl)
tran 20p 40n 0 50p

* A failed meas keeps its old value, so each event is checked by hand.
let twl = -1
let wl90 = 0.9 * vtop
meas tran twl when v(wl)=$&wl90 rise=1
if twl < 0
  echo iread: WL never reached 90 %
  quit 1
end
let tsense = twl + tread
if tsense > time[length(time) - 1]
  echo iread: sense time beyond the run
  quit 1
end

* split and mean read current over the sense window
let split_v = v(bl) - v(blb)
let split = -1e3
let blb_start = -1
let blb_end = -1
meas tran split find split_v at=$&tsense
meas tran blb_start find v(blb) at=$&twl
meas tran blb_end find v(blb) at=$&tsense
if split < -1 or blb_start < 0 or blb_end < 0
  echo iread: no bitline level at WL or at the sense time
  quit 1
end
let split_mv = split * 1000
let iread_na = cbl * (blb_start - blb_end) / tread * 1e9
print split_mv iread_na
.endc

.end

* iread: bitline split of one cell read
* ------------------------------------------------------------------------------
* iread.sp    bitline split of one cell read on a column
* ------------------------------------------------------------------------------
* The read cell holds Q = 1, so BLB discharges through MN6 and MN8 while BL only
* sees the access leakage, and split_mv = BL - BLB is positive for a correct
* read. The other 15 cells of the column hold Q = 0, the state whose read
* stack leaks BL down. The bitlines carry the column's own load: the cells,
* precharge, write driver, sense amplifier and the wire estimate of the
* column bench (1.47 fF a cell). Both bitlines start precharged by .ic and
* float, and are sensed 18 ns after WL reaches 90 %.

.param vdd   = 0.6
.param tread = 18n
.csparam vtop  = {vdd}
.csparam tread = {tread}

* ------------------------------------------------------------------------------
* Supply and row lines
* ------------------------------------------------------------------------------
VDD    VDD    0     {vdd}
VWL    WLS    0     PWL(0 0 5n 0 7n {vdd})
RWL    WLS    WL    2k
VWWL   WWLS   0     0
RWWL   WWLS   WWL   1k
VWWLB  WWLBS  0     {vdd}
RWWLB  WWLBS  WWLB  1k

* idle rows
VWLI   WLIS   0     0
RWLI   WLIS   WLI   1k
VWWLI  WWLIS  0     0
RWWLI  WWLIS  WWLI  1k
VWWLBI WWLBIS 0     {vdd}
RWWLBI WWLBIS WWLBI 1k

* precharge off, write driver and sense amplifier idle
VPRE   PRES   0     {vdd}
RPRE   PRES   PRE_B 1k
VIDLE  IDLES  0     0
RWDEN  IDLES  WDEN  1k
RSAE   IDLES  SAE   1k
RDATA  IDLES  D     1k

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
XCELL0   BL BLB WL WWL WWLB VDD 0 cell10t
XWELLS0  WL WWL WWLB VDD 0 cell10t_wells
XCELL1   BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS1  WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL2   BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS2  WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL3   BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS3  WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL4   BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS4  WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL5   BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS5  WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL6   BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS6  WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL7   BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS7  WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL8   BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS8  WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL9   BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS9  WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL10  BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS10 WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL11  BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS11 WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL12  BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS12 WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL13  BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS13 WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL14  BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS14 WLI WWLI WWLBI VDD 0 cell10t_wells
XCELL15  BL BLB WLI WWLI WWLBI VDD 0 cell10t
XWELLS15 WLI WWLI WWLBI VDD 0 cell10t_wells

XPRECHARGE BL BLB PRE_B VDD precharge
XWRITE     BL BLB D WDEN VDD 0 write_driver
XSENSE     BL BLB SAE Q VDD 0 sense_amp
CQ         Q   0 5f
CW_BL      BL  0 23.5f
CW_BLB     BLB 0 23.5f

.ic v(bl)={vdd} v(blb)={vdd} v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}
.ic v(q)=0 v(xsense.qb)={vdd}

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

* split at the sense time
let split_v = v(bl) - v(blb)
let split = -1e3
meas tran split find split_v at=$&tsense
if split < -1
  echo iread: no bitline level at the sense time
  quit 1
end
let split_mv = split * 1000
print split_mv
quit
.endc

.end

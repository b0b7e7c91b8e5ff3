* retention bench
* ------------------------------------------------------------------------------
* retention.sp    one column slice idling from a checkerboard
* ------------------------------------------------------------------------------
* Row r starts with Q = r mod 2, as column 0 of a checkerboard. The bitlines
* are held by the precharge and carry the estimated wire of 16 cells
* (13.0 um each at 0.15 fF/um). A cell that has lost one of its stable states
* drifts over within microseconds even at ss 0 C, so 50 us of idling shows a
* flip. A bit counts as flipped when the sign of Q - QB differs from its start.

.param vdd=0.6

* ------------------------------------------------------------------------------
* Supply, precharge and idle row lines
* ------------------------------------------------------------------------------
VDD    VDD   0     {vdd}
VPRE   PRES  0     0
RPRE   PRES  PRE_B 1k
XPRE   BL BLB PRE_B VDD precharge
CBL    BL    0     31.2f
CBLB   BLB   0     31.2f

VWL    WLS   0     0
VWWL   WWLS  0     0
VWWLB  WWLBS 0     {vdd}

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
RWL0    WLS   WL0    1k
RWWL0   WWLS  WWL0   1k
RWWLB0  WWLBS WWLB0  1k
XCELL0  BL BLB WL0 WWL0 WWLB0 VDD 0 cell10t
XWELLS0  WL0 WWL0 WWLB0 VDD 0 cell10t_wells

RWL1    WLS   WL1    1k
RWWL1   WWLS  WWL1   1k
RWWLB1  WWLBS WWLB1  1k
XCELL1  BL BLB WL1 WWL1 WWLB1 VDD 0 cell10t
XWELLS1  WL1 WWL1 WWLB1 VDD 0 cell10t_wells

RWL2    WLS   WL2    1k
RWWL2   WWLS  WWL2   1k
RWWLB2  WWLBS WWLB2  1k
XCELL2  BL BLB WL2 WWL2 WWLB2 VDD 0 cell10t
XWELLS2  WL2 WWL2 WWLB2 VDD 0 cell10t_wells

RWL3    WLS   WL3    1k
RWWL3   WWLS  WWL3   1k
RWWLB3  WWLBS WWLB3  1k
XCELL3  BL BLB WL3 WWL3 WWLB3 VDD 0 cell10t
XWELLS3  WL3 WWL3 WWLB3 VDD 0 cell10t_wells

RWL4    WLS   WL4    1k
RWWL4   WWLS  WWL4   1k
RWWLB4  WWLBS WWLB4  1k
XCELL4  BL BLB WL4 WWL4 WWLB4 VDD 0 cell10t
XWELLS4  WL4 WWL4 WWLB4 VDD 0 cell10t_wells

RWL5    WLS   WL5    1k
RWWL5   WWLS  WWL5   1k
RWWLB5  WWLBS WWLB5  1k
XCELL5  BL BLB WL5 WWL5 WWLB5 VDD 0 cell10t
XWELLS5  WL5 WWL5 WWLB5 VDD 0 cell10t_wells

RWL6    WLS   WL6    1k
RWWL6   WWLS  WWL6   1k
RWWLB6  WWLBS WWLB6  1k
XCELL6  BL BLB WL6 WWL6 WWLB6 VDD 0 cell10t
XWELLS6  WL6 WWL6 WWLB6 VDD 0 cell10t_wells

RWL7    WLS   WL7    1k
RWWL7   WWLS  WWL7   1k
RWWLB7  WWLBS WWLB7  1k
XCELL7  BL BLB WL7 WWL7 WWLB7 VDD 0 cell10t
XWELLS7  WL7 WWL7 WWLB7 VDD 0 cell10t_wells

RWL8    WLS   WL8    1k
RWWL8   WWLS  WWL8   1k
RWWLB8  WWLBS WWLB8  1k
XCELL8  BL BLB WL8 WWL8 WWLB8 VDD 0 cell10t
XWELLS8  WL8 WWL8 WWLB8 VDD 0 cell10t_wells

RWL9    WLS   WL9    1k
RWWL9   WWLS  WWL9   1k
RWWLB9  WWLBS WWLB9  1k
XCELL9  BL BLB WL9 WWL9 WWLB9 VDD 0 cell10t
XWELLS9  WL9 WWL9 WWLB9 VDD 0 cell10t_wells

RWL10   WLS   WL10   1k
RWWL10  WWLS  WWL10  1k
RWWLB10 WWLBS WWLB10 1k
XCELL10 BL BLB WL10 WWL10 WWLB10 VDD 0 cell10t
XWELLS10 WL10 WWL10 WWLB10 VDD 0 cell10t_wells

RWL11   WLS   WL11   1k
RWWL11  WWLS  WWL11  1k
RWWLB11 WWLBS WWLB11 1k
XCELL11 BL BLB WL11 WWL11 WWLB11 VDD 0 cell10t
XWELLS11 WL11 WWL11 WWLB11 VDD 0 cell10t_wells

RWL12   WLS   WL12   1k
RWWL12  WWLS  WWL12  1k
RWWLB12 WWLBS WWLB12 1k
XCELL12 BL BLB WL12 WWL12 WWLB12 VDD 0 cell10t
XWELLS12 WL12 WWL12 WWLB12 VDD 0 cell10t_wells

RWL13   WLS   WL13   1k
RWWL13  WWLS  WWL13  1k
RWWLB13 WWLBS WWLB13 1k
XCELL13 BL BLB WL13 WWL13 WWLB13 VDD 0 cell10t
XWELLS13 WL13 WWL13 WWLB13 VDD 0 cell10t_wells

RWL14   WLS   WL14   1k
RWWL14  WWLS  WWL14  1k
RWWLB14 WWLBS WWLB14 1k
XCELL14 BL BLB WL14 WWL14 WWLB14 VDD 0 cell10t
XWELLS14 WL14 WWL14 WWLB14 VDD 0 cell10t_wells

RWL15   WLS   WL15   1k
RWWL15  WWLS  WWL15  1k
RWWLB15 WWLBS WWLB15 1k
XCELL15 BL BLB WL15 WWL15 WWLB15 VDD 0 cell10t
XWELLS15 WL15 WWL15 WWLB15 VDD 0 cell10t_wells

.ic
+ v(xcell0.q)=0 v(xcell0.qb)={vdd}
+ v(xcell1.q)={vdd} v(xcell1.qb)=0
+ v(xcell2.q)=0 v(xcell2.qb)={vdd}
+ v(xcell3.q)={vdd} v(xcell3.qb)=0
+ v(xcell4.q)=0 v(xcell4.qb)={vdd}
+ v(xcell5.q)={vdd} v(xcell5.qb)=0
+ v(xcell6.q)=0 v(xcell6.qb)={vdd}
+ v(xcell7.q)={vdd} v(xcell7.qb)=0
+ v(xcell8.q)=0 v(xcell8.qb)={vdd}
+ v(xcell9.q)={vdd} v(xcell9.qb)=0
+ v(xcell10.q)=0 v(xcell10.qb)={vdd}
+ v(xcell11.q)={vdd} v(xcell11.qb)=0
+ v(xcell12.q)=0 v(xcell12.qb)={vdd}
+ v(xcell13.q)={vdd} v(xcell13.qb)=0
+ v(xcell14.q)=0 v(xcell14.qb)={vdd}
+ v(xcell15.q)={vdd} v(xcell15.qb)=0

.control
set num_threads=1
save v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb)
tran 100n 50u 0 200n
let last = length(time) - 1
let flips = 0
let flips = flips + (v(xcell0.q)[last] gt v(xcell0.qb)[last])
let flips = flips + (v(xcell1.q)[last] lt v(xcell1.qb)[last])
let flips = flips + (v(xcell2.q)[last] gt v(xcell2.qb)[last])
let flips = flips + (v(xcell3.q)[last] lt v(xcell3.qb)[last])
let flips = flips + (v(xcell4.q)[last] gt v(xcell4.qb)[last])
let flips = flips + (v(xcell5.q)[last] lt v(xcell5.qb)[last])
let flips = flips + (v(xcell6.q)[last] gt v(xcell6.qb)[last])
let flips = flips + (v(xcell7.q)[last] lt v(xcell7.qb)[last])
let flips = flips + (v(xcell8.q)[last] gt v(xcell8.qb)[last])
let flips = flips + (v(xcell9.q)[last] lt v(xcell9.qb)[last])
let flips = flips + (v(xcell10.q)[last] gt v(xcell10.qb)[last])
let flips = flips + (v(xcell11.q)[last] lt v(xcell11.qb)[last])
let flips = flips + (v(xcell12.q)[last] gt v(xcell12.qb)[last])
let flips = flips + (v(xcell13.q)[last] lt v(xcell13.qb)[last])
let flips = flips + (v(xcell14.q)[last] gt v(xcell14.qb)[last])
let flips = flips + (v(xcell15.q)[last] lt v(xcell15.qb)[last])
let flipped_bits = flips
print flipped_bits
.endc

.end

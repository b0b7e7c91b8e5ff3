* latch: sense amplifier output level through long idles
* ------------------------------------------------------------------------------
* latch.sp    sense amplifier output level through long idles
* ------------------------------------------------------------------------------
* One column of 16 cells with its precharge, write driver and sense
* amplifier. Row 0 holds 1 and row 1 holds 0. The latch starts at 0, reads
* row 0, idles 1 us, reads row 1 and idles 2 us. q_drift_mv is the largest
* distance of Q from its rail in either idle, from the next capture slot
* (200 ns after the read's capture) to the end of the idle.

.param vdd = 0.6
.csparam vtop = {vdd}

* ------------------------------------------------------------------------------
* Phases (ns)
* ------------------------------------------------------------------------------
* Each read follows the sequencer's half-ticks from its capture at 0: WL
* from h1 to h3, SAE from h3 to h5, precharge off from h0 to h7.
.csparam read_one  = 100n
.csparam read_zero = 1200n
.csparam stop      = 3300n
.csparam settle    = 200n

* ------------------------------------------------------------------------------
* Supply and controls, 1 ns edges through their source resistance
* ------------------------------------------------------------------------------
VDD     VDD     0  {vdd}

VPRE    PRE_S   0  PWL(0 0 100n 0 101n {vdd} 187n {vdd} 188n 0
+                      1200n 0 1201n {vdd} 1287n {vdd} 1288n 0)
RPRE    PRE_S   PRE_B  1k
VSAE    SAE_S   0  PWL(0 0 137n 0 138n {vdd} 162n {vdd} 163n 0
+                      1237n 0 1238n {vdd} 1262n {vdd} 1263n 0)
RSAE    SAE_S   SAE    1k
VWL0    WL0_S   0  PWL(0 0 112n 0 113n {vdd} 137n {vdd} 138n 0)
RWL0    WL0_S   WL0    2k
VWL1    WL1_S   0  PWL(0 0 1212n 0 1213n {vdd} 1237n {vdd} 1238n 0)
RWL1    WL1_S   WL1    2k

* write driver idle, data held at 1 as in a read after a write of ones
VWDEN   WDEN_S  0  0
RWDEN   WDEN_S  WDEN   1k
VD      D_S     0  {vdd}
RD      D_S     D      1k

* idle rows
VWLOFF  WLOFF   0  0
VWWL    WWL     0  0
VWWLB   WWLB    0  {vdd}

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
XCELL0   BL BLB WL0   WWL WWLB VDD 0 cell10t
XWELLS0  WL0   WWL WWLB VDD 0 cell10t_wells
XCELL1   BL BLB WL1   WWL WWLB VDD 0 cell10t
XWELLS1  WL1   WWL WWLB VDD 0 cell10t_wells
XCELL2   BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS2   WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL3   BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS3   WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL4   BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS4   WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL5   BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS5   WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL6   BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS6   WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL7   BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS7   WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL8   BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS8   WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL9   BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS9   WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL10  BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS10  WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL11  BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS11  WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL12  BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS12  WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL13  BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS13  WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL14  BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS14  WLOFF WWL WWLB VDD 0 cell10t_wells
XCELL15  BL BLB WLOFF WWL WWLB VDD 0 cell10t
XWELLS15  WLOFF WWL WWLB VDD 0 cell10t_wells

* 16 cells of the extracted tile's bitline wire, 1.80 fF a cell
CW_BL    BL   0  28.8f
CW_BLB   BLB  0  28.8f

XPRECHARGE  BL BLB PRE_B VDD precharge
XWRITE      BL BLB D WDEN VDD 0 write_driver
XSENSE      BL BLB SAE Q VDD 0 sense_amp
CQ          Q    0  5f

* ------------------------------------------------------------------------------
* Starting state
* ------------------------------------------------------------------------------
* The latch starts at the complement of its first result. Idle cells hold
* alternate bits so that their leakage loads both bitlines.
.ic v(q)=0 v(xsense.qb)={vdd}
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)={vdd}  v(xcell2.qb)=0  v(xcell3.q)=0  v(xcell3.qb)={vdd}
.ic v(xcell4.q)={vdd}  v(xcell4.qb)=0  v(xcell5.q)=0  v(xcell5.qb)={vdd}
.ic v(xcell6.q)={vdd}  v(xcell6.qb)=0  v(xcell7.q)=0  v(xcell7.qb)={vdd}
.ic v(xcell8.q)={vdd}  v(xcell8.qb)=0  v(xcell9.q)=0  v(xcell9.qb)={vdd}
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)=0 v(xcell15.qb)={vdd}

.control
set num_threads=1
save v(q) v(sae) v(bl) v(blb) v(xcell0.q) v(xcell1.q)
tran 0.1n $&stop 0 2n

* ------------------------------------------------------------------------------
* Reads
* ------------------------------------------------------------------------------
* A failed meas keeps its old value, so every value starts out of range.
let half = vtop / 2
let sae_one = -1
let sae_zero = -1
let q_one = -1
let q_zero = -1
let sae_one_at = read_one + 20e-9
let sae_zero_at = read_zero + 20e-9
meas tran sae_one when v(sae)=$&half rise=1 from=$&sae_one_at
meas tran sae_zero when v(sae)=$&half rise=1 from=$&sae_zero_at
meas tran q_one when v(q)=$&half rise=1 from=$&sae_one_at
meas tran q_zero when v(q)=$&half fall=1 from=$&sae_zero_at
if sae_one < 0 or sae_zero < 0
  echo latch: SAE never rose
  quit 1
end

* a read is right if Q holds the stored bit at the end of its idle
let end_one = read_zero - 1e-9
let end_zero = stop - 1e-9
let level_one = -1e9
let level_zero = -1e9
meas tran level_one find v(q) at=$&end_one
meas tran level_zero find v(q) at=$&end_zero
if level_one lt -1 or level_zero lt -1
  echo latch: no Q level at the end of an idle
  quit 1
end
let read_errors = 0
if level_one lt half or q_one lt 0 or q_one gt read_zero
  let read_errors = read_errors + 1
end
if level_zero gt half or q_zero lt 0
  let read_errors = read_errors + 1
end
if q_one gt 0 and q_one lt read_zero
  let t_q_one_ns = (q_one - sae_one) * 1e9
  print t_q_one_ns
end
if q_zero gt 0
  let t_q_zero_ns = (q_zero - sae_zero) * 1e9
  print t_q_zero_ns
end

* ------------------------------------------------------------------------------
* Idles
* ------------------------------------------------------------------------------
let idle_one = read_one + settle
let idle_zero = read_zero + settle
let high_max = -1e9
let high_min = -1e9
let low_max = -1e9
let low_min = -1e9
meas tran high_max max v(q) from=$&idle_one to=$&end_one
meas tran high_min min v(q) from=$&idle_one to=$&end_one
meas tran low_max max v(q) from=$&idle_zero to=$&end_zero
meas tran low_min min v(q) from=$&idle_zero to=$&end_zero
if high_max lt -1 or high_min lt -1 or low_max lt -1 or low_min lt -1
  echo latch: no Q level in an idle
  quit 1
end
let drift = abs(high_max - vtop)
if abs(high_min - vtop) gt drift
  let drift = abs(high_min - vtop)
end
if abs(low_max) gt drift
  let drift = abs(low_max)
end
if abs(low_min) gt drift
  let drift = abs(low_min)
end
let q_drift_mv = drift * 1e3
print read_errors q_drift_mv
quit
.endc

.end

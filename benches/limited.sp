* limited: write and read of one column with limited body bias
* ------------------------------------------------------------------------------
* limited.sp    write and read of one column with limited body bias
* ------------------------------------------------------------------------------
* The cells, write driver and sense amplifier are the copies in
* body_limited.sp, whose bodies stop 0.3 V (NMOS) and 0.1 V (PMOS) into
* forward bias. The row and control lines follow the column bench at ss, 0 C
* (WL at 90 % 8.3 ns and WWL at 90 % 9.9 ns after h1, as it gave with the
* word-line rails on 8/0.15 followers; 8.9 ns for WL on today's 4/0.15), fed
* from PWL sources through 1 kOhm. The write time is taken from WWL at 50 %. Row 1 is written with a 1 and row 2 with a 0, and both are
* read back.

.include body_limited.sp

.csparam vtop  = {vdd}
.csparam t0    = 50n
.csparam t1    = 250n
.csparam t2    = 450n
.csparam t3    = 650n
.csparam tstop = 850n

VDD VDD 0 {vdd}

* ------------------------------------------------------------------------------
* Row lines of rows 1 and 2
* ------------------------------------------------------------------------------
* Each row carries its own cell and the charge of 15 more (14 fF of WL, 17 fF
* of WWL and 9 fF of WWLB a cell, at ss, 0 C, as in the column bench), with
* the wire of 16 cells. WWLB returns as slowly as XPWB brings it back.
VWL1   WL1_SOURCE   0 PWL(0 0 67.7n 0 70.8n {vdd} 113.2n {vdd} 115n 0 467.7n 0 470.8n {vdd} 488.3n {vdd} 490n 0)
VWWL1  WWL1_SOURCE  0 PWL(0 0 67.8n 0 72.6n {vdd} 113.2n {vdd} 115.5n 0)
VWWLB1 WWLB1_SOURCE 0 PWL(0 {vdd} 71.6n {vdd} 74.1n 0 119n 0 160n {vdd})
VWL2   WL2_SOURCE   0 PWL(0 0 267.7n 0 270.8n {vdd} 313.2n {vdd} 315n 0 667.7n 0 670.8n {vdd} 688.3n {vdd} 690n 0)
VWWL2  WWL2_SOURCE  0 PWL(0 0 267.8n 0 272.6n {vdd} 313.2n {vdd} 315.5n 0)
VWWLB2 WWLB2_SOURCE 0 PWL(0 {vdd} 271.6n {vdd} 274.1n 0 319n 0 360n {vdd})
RWL1   WL1_SOURCE   WL1   1k
RWWL1  WWL1_SOURCE  WWL1  1k
RWWLB1 WWLB1_SOURCE WWLB1 1k
RWL2   WL2_SOURCE   WL2   1k
RWWL2  WWL2_SOURCE  WWL2  1k
RWWLB2 WWLB2_SOURCE WWLB2 1k
CWL1   WL1   0 227f
CWWL1  WWL1  0 272f
CWWLB1 WWLB1 0 147f
CWL2   WL2   0 227f
CWWL2  WWL2  0 272f
CWWLB2 WWLB2 0 147f

* ------------------------------------------------------------------------------
* Control lines
* ------------------------------------------------------------------------------
* PRE_B rises 0.9 ns after each capture and falls at h7, WDEN spans h1 to h5
* of a write and SAE h3 to h4 of a read, each 0.4 ns after its edge. D follows
* the capture by 0.8 ns.
VPRE_B PRE_B_SOURCE 0 PWL(0 0 50.8n 0 51n {vdd} 138.2n {vdd} 138.4n 0
+ 250.8n 0 251n {vdd} 338.2n {vdd} 338.4n 0
+ 450.8n 0 451n {vdd} 538.2n {vdd} 538.4n 0
+ 650.8n 0 651n {vdd} 738.2n {vdd} 738.4n 0)
VWDEN  WDEN_SOURCE  0 PWL(0 0 63.3n 0 63.5n {vdd} 125.8n {vdd} 126n 0
+ 263.3n 0 263.5n {vdd} 325.8n {vdd} 326n 0)
VSAE   SAE_SOURCE   0 PWL(0 0 488.3n 0 488.6n {vdd} 513.3n {vdd} 513.6n 0
+ 688.3n 0 688.6n {vdd} 713.3n {vdd} 713.6n 0)
VD     D_SOURCE     0 PWL(0 0 50.7n 0 50.9n {vdd} 250.7n {vdd} 250.9n 0)
RPRE_B PRE_B_SOURCE PRE_B 1k
RWDEN  WDEN_SOURCE  WDEN  1k
RSAE   SAE_SOURCE   SAE   1k
RD     D_SOURCE     D     1k

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
XPRECHARGE BL BLB PRE_B VDD precharge
XWRITE     BL BLB D WDEN VDD 0 write_driver_body_limited
XSENSE     BL BLB SAE Q VDD 0 sense_amp_body_limited
CQ         Q  0 5f
CW_BL      BL  0 23.5f
CW_BLB     BLB 0 23.5f

XCELL1  BL BLB WL1 WWL1 WWLB1 VDD 0 cell10t_body_limited
XWELLS1 WL1 WWL1 WWLB1 VDD 0 cell10t_wells
XCELL2  BL BLB WL2 WWL2 WWLB2 VDD 0 cell10t_body_limited
XWELLS2 WL2 WWL2 WWLB2 VDD 0 cell10t_wells

* idle rows
XCELL0  BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL3  BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL4  BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL5  BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL6  BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL7  BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL8  BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL9  BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL10 BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL11 BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL12 BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL13 BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL14 BL BLB 0 0 VDD VDD 0 cell10t_body_limited
XCELL15 BL BLB 0 0 VDD VDD 0 cell10t_body_limited

* ------------------------------------------------------------------------------
* Starting state
* ------------------------------------------------------------------------------
* Rows 1 and 2 at the complement of their writes, the idle rows alternating,
* and Q at the complement of the first read.
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(bl)={vdd} v(blb)={vdd} v(q)=0 v(xsense.qb)={vdd}

.control
set num_threads=1
save v(wl1) v(wl2) v(wwl1) v(wwl2) v(wwlb1) v(wwlb2) v(bl) v(blb) v(sae) v(q)
+ v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb)
tran 0.1n $&tstop 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata limited.txt v(wl1) v(wl2) v(wwl1) v(wwl2) v(wwlb1) v(wwlb2) v(bl) v(blb) v(sae) v(q)
+ v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb)
let half = vtop / 2
let high = 0.9 * vtop

* ------------------------------------------------------------------------------
* Writes
* ------------------------------------------------------------------------------
* A failed meas keeps its old value, so each event is checked by hand, and the
* written node must still hold at the next capture.
let open1 = -1
let open2 = -1
let flip1 = -1
let flip2 = -1
let held1 = -1
let held2 = -1
meas tran open1 when v(wwl1)=$&half rise=1
meas tran open2 when v(wwl2)=$&half rise=1
if open1 < 0 or open2 < 0
  echo limited: a WWL never rose
  quit 1
end
meas tran flip1 when v(xcell1.q)=$&high rise=1 td=$&open1
meas tran flip2 when v(xcell2.qb)=$&high rise=1 td=$&open2
if flip1 < 0 or flip1 > t1 or flip2 < 0 or flip2 > t2
  echo limited: a written cell never reached 90 % of VDD within its access
  quit 1
end
meas tran held1 find v(xcell1.q) at=$&t1
meas tran held2 find v(xcell2.qb) at=$&t2
if held1 < high or held2 < high
  echo limited: a written cell lost its data before the next capture
  quit 1
end
let write1_ns = (flip1 - open1) * 1e9
let write2_ns = (flip2 - open2) * 1e9
let t_write_ns = write1_ns
if write2_ns > t_write_ns
  let t_write_ns = write2_ns
end
print write1_ns write2_ns t_write_ns

* ------------------------------------------------------------------------------
* Reads
* ------------------------------------------------------------------------------
* Row 1 reads a 1 (Q rises) and row 2 a 0 (Q falls), each judged 190 ns after
* its capture as the column bench does.
let sense2 = t2 + 38.3n
let sense3 = t3 + 38.3n
let sample2 = t2 + 190n
let sample3 = t3 + 190n
let split1 = -1
let split2 = 1
let level1 = -1
let level2 = -1
let valid1 = -1
let valid2 = -1
let split_v = v(bl) - v(blb)
meas tran split1 find split_v at=$&sense2
meas tran split2 find split_v at=$&sense3
let split2 = -split2
meas tran level1 find v(q) at=$&sample2
meas tran level2 find v(q) at=$&sample3
meas tran valid1 when v(q)=$&half rise=1 td=$&t2
meas tran valid2 when v(q)=$&half fall=1 td=$&t3
let read_errors = 0
if level1 < 0.7 * vtop or valid1 < 0 or valid1 > sample2
  let read_errors = read_errors + 1
end
if level2 > 0.3 * vtop or valid2 < 0 or valid2 > sample3
  let read_errors = read_errors + 1
end
let split_mv = split1 * 1000
if split2 < split1
  let split_mv = split2 * 1000
end
print read_errors split_mv
if read_errors > 0
  echo limited: a bit was read wrong, so there is no read access time
else
  let read1_ns = (valid1 - t2) * 1e9
  let read2_ns = (valid2 - t3) * 1e9
  let t_read_ns = read1_ns
  if read2_ns > t_read_ns
    let t_read_ns = read2_ns
  end
  print read1_ns read2_ns t_read_ns
end
quit
.endc

.end

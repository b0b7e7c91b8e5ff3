sa bench: sense amplifier offset from a ramp of clocked decisions
* ------------------------------------------------------------------------------
* sa.sp    sense amplifier offset from clocked decisions
* ------------------------------------------------------------------------------
* BL - BLB ramps by 0.5 mV a decision about a common mode of VDD. The
* decisions go to sa_decisions.txt, from which measure.offset takes the input
* at which Q changes.

.param vdd    = 0.6
.param span   = 0.1
.param count  = 201
.param period = 100n
.param high   = 30n
.param start  = 20n
.param stop   = {start + count*period}

* Supply
Vdd   VDD         0  {vdd}

* Inputs, one bitline each
Vbl   bl_source   0  pwl(0 {vdd - span/4} {start} {vdd - span/4} {stop} {vdd + span/4})
Vblb  blb_source  0  pwl(0 {vdd + span/4} {start} {vdd + span/4} {stop} {vdd - span/4})
Rbl   bl_source   BL   10k
Rblb  blb_source  BLB  10k
Cbl   BL          0    40f
Cblb  BLB         0    40f

* Sense enable, one decision a period
Vsae  sae_source  0  pulse(0 {vdd} {start} 1n 1n {high - 1n} {period})
Rsae  sae_source  SAE  1k

* Device under test and its load
Xsa   BL BLB SAE Q VDD 0 sense_amp
Cq    Q  0  5f

.options method=gear
.save v(sae) v(q) v(bl) v(blb)
.tran 0.1n {stop + period} 0 0.2n

.control
set wr_singlescale
set wr_vecnames
run
let diff = v(bl) - v(blb)
wrdata sa_decisions.txt v(sae) v(q) diff
.endc

.end

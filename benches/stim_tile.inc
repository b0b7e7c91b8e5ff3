* ------------------------------------------------------------------------------
* stim_tile.inc    tile access pattern on the digital rail
* ------------------------------------------------------------------------------
* Typed out by benches/stimulus.py; regenerate it, never edit it.

* W  0 0x5555
* W  1 0xAAAA
* W  2 0x5555
* W  3 0xAAAA
* R  0
* R  1
* R  2
* R  3
* W  0 0xAAAA
* W  1 0x5555
* W  2 0xAAAA
* W  3 0x5555
* R  0
* R  1
* R  2
* R  3

.csparam stim_stop=3450n
.csparam stim_first=150n

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
VCLK CLK 0 PULSE(0 1.8 0 1n 1n 11.5n 25n)
VRST_N RST_N 0 PWL(0 0 30n 0 31n 1.8)

* ------------------------------------------------------------------------------
* Access inputs
* ------------------------------------------------------------------------------
VCS CS 0 PWL(0n 0 140n 0 141n 1.8 3260n 1.8 3261n 0)
VWE WE 0 PWL(0n 0 60n 0 61n 1.8 860n 1.8 861n 0 1660n 0 1661n 1.8 2460n 1.8
+ 2461n 0)
VA0 A0 0 PWL(0n 0 260n 0 261n 1.8 460n 1.8 461n 0 660n 0 661n 1.8 860n 1.8 861n
+ 0 1060n 0 1061n 1.8 1260n 1.8 1261n 0 1460n 0 1461n 1.8 1660n 1.8 1661n 0
+ 1860n 0 1861n 1.8 2060n 1.8 2061n 0 2260n 0 2261n 1.8 2460n 1.8 2461n 0 2660n
+ 0 2661n 1.8 2860n 1.8 2861n 0 3060n 0 3061n 1.8)
VA1 A1 0 PWL(0n 0 460n 0 461n 1.8 860n 1.8 861n 0 1260n 0 1261n 1.8 1660n 1.8
+ 1661n 0 2060n 0 2061n 1.8 2460n 1.8 2461n 0 2860n 0 2861n 1.8)
VA2 A2 0 PWL(0n 0)
VA3 A3 0 PWL(0n 0)
VD0 D0 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8 660n 1.8 661n 0
+ 1860n 0 1861n 1.8 2060n 1.8 2061n 0 2260n 0 2261n 1.8)
VD1 D1 0 PWL(0n 0 260n 0 261n 1.8 460n 1.8 461n 0 660n 0 661n 1.8 1860n 1.8
+ 1861n 0 2060n 0 2061n 1.8 2260n 1.8 2261n 0)
VD2 D2 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8 660n 1.8 661n 0
+ 1860n 0 1861n 1.8 2060n 1.8 2061n 0 2260n 0 2261n 1.8)
VD3 D3 0 PWL(0n 0 260n 0 261n 1.8 460n 1.8 461n 0 660n 0 661n 1.8 1860n 1.8
+ 1861n 0 2060n 0 2061n 1.8 2260n 1.8 2261n 0)
VD4 D4 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8 660n 1.8 661n 0
+ 1860n 0 1861n 1.8 2060n 1.8 2061n 0 2260n 0 2261n 1.8)
VD5 D5 0 PWL(0n 0 260n 0 261n 1.8 460n 1.8 461n 0 660n 0 661n 1.8 1860n 1.8
+ 1861n 0 2060n 0 2061n 1.8 2260n 1.8 2261n 0)
VD6 D6 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8 660n 1.8 661n 0
+ 1860n 0 1861n 1.8 2060n 1.8 2061n 0 2260n 0 2261n 1.8)
VD7 D7 0 PWL(0n 0 260n 0 261n 1.8 460n 1.8 461n 0 660n 0 661n 1.8 1860n 1.8
+ 1861n 0 2060n 0 2061n 1.8 2260n 1.8 2261n 0)
VD8 D8 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8 660n 1.8 661n 0
+ 1860n 0 1861n 1.8 2060n 1.8 2061n 0 2260n 0 2261n 1.8)
VD9 D9 0 PWL(0n 0 260n 0 261n 1.8 460n 1.8 461n 0 660n 0 661n 1.8 1860n 1.8
+ 1861n 0 2060n 0 2061n 1.8 2260n 1.8 2261n 0)
VD10 D10 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8 660n 1.8 661n
+ 0 1860n 0 1861n 1.8 2060n 1.8 2061n 0 2260n 0 2261n 1.8)
VD11 D11 0 PWL(0n 0 260n 0 261n 1.8 460n 1.8 461n 0 660n 0 661n 1.8 1860n 1.8
+ 1861n 0 2060n 0 2061n 1.8 2260n 1.8 2261n 0)
VD12 D12 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8 660n 1.8 661n
+ 0 1860n 0 1861n 1.8 2060n 1.8 2061n 0 2260n 0 2261n 1.8)
VD13 D13 0 PWL(0n 0 260n 0 261n 1.8 460n 1.8 461n 0 660n 0 661n 1.8 1860n 1.8
+ 1861n 0 2060n 0 2061n 1.8 2260n 1.8 2261n 0)
VD14 D14 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8 660n 1.8 661n
+ 0 1860n 0 1861n 1.8 2060n 1.8 2061n 0 2260n 0 2261n 1.8)
VD15 D15 0 PWL(0n 0 260n 0 261n 1.8 460n 1.8 461n 0 660n 0 661n 1.8 1860n 1.8
+ 1861n 0 2060n 0 2061n 1.8 2260n 1.8 2261n 0)

* ------------------------------------------------------------------------------
* Starting state, the complement of each cell's first write
* ------------------------------------------------------------------------------
.ic v(xtile.r0c0_q)=0 v(xtile.r0c0_qb)={vdd}
.ic v(xtile.r0c1_q)={vdd} v(xtile.r0c1_qb)=0
.ic v(xtile.r0c2_q)=0 v(xtile.r0c2_qb)={vdd}
.ic v(xtile.r0c3_q)={vdd} v(xtile.r0c3_qb)=0
.ic v(xtile.r1c0_q)={vdd} v(xtile.r1c0_qb)=0
.ic v(xtile.r1c1_q)=0 v(xtile.r1c1_qb)={vdd}
.ic v(xtile.r1c2_q)={vdd} v(xtile.r1c2_qb)=0
.ic v(xtile.r1c3_q)=0 v(xtile.r1c3_qb)={vdd}
.ic v(xtile.r2c0_q)=0 v(xtile.r2c0_qb)={vdd}
.ic v(xtile.r2c1_q)={vdd} v(xtile.r2c1_qb)=0
.ic v(xtile.r2c2_q)=0 v(xtile.r2c2_qb)={vdd}
.ic v(xtile.r2c3_q)={vdd} v(xtile.r2c3_qb)=0
.ic v(xtile.r3c0_q)={vdd} v(xtile.r3c0_qb)=0
.ic v(xtile.r3c1_q)=0 v(xtile.r3c1_qb)={vdd}
.ic v(xtile.r3c2_q)={vdd} v(xtile.r3c2_qb)=0
.ic v(xtile.r3c3_q)=0 v(xtile.r3c3_qb)={vdd}

* Checked before the first capture
.save v(xtile.r0c0_q) v(xtile.r0c0_qb)
.meas tran start_r0c0_q find v(xtile.r0c0_q) at=140n
.meas tran start_r0c0_qb find v(xtile.r0c0_qb) at=140n
.meas tran start_r0c0 param='start_r0c0_q-start_r0c0_qb'
.save v(xtile.r0c1_q) v(xtile.r0c1_qb)
.meas tran start_r0c1_q find v(xtile.r0c1_q) at=140n
.meas tran start_r0c1_qb find v(xtile.r0c1_qb) at=140n
.meas tran start_r0c1 param='start_r0c1_q-start_r0c1_qb'
.save v(xtile.r0c2_q) v(xtile.r0c2_qb)
.meas tran start_r0c2_q find v(xtile.r0c2_q) at=140n
.meas tran start_r0c2_qb find v(xtile.r0c2_qb) at=140n
.meas tran start_r0c2 param='start_r0c2_q-start_r0c2_qb'
.save v(xtile.r0c3_q) v(xtile.r0c3_qb)
.meas tran start_r0c3_q find v(xtile.r0c3_q) at=140n
.meas tran start_r0c3_qb find v(xtile.r0c3_qb) at=140n
.meas tran start_r0c3 param='start_r0c3_q-start_r0c3_qb'
.save v(xtile.r1c0_q) v(xtile.r1c0_qb)
.meas tran start_r1c0_q find v(xtile.r1c0_q) at=140n
.meas tran start_r1c0_qb find v(xtile.r1c0_qb) at=140n
.meas tran start_r1c0 param='start_r1c0_q-start_r1c0_qb'
.save v(xtile.r1c1_q) v(xtile.r1c1_qb)
.meas tran start_r1c1_q find v(xtile.r1c1_q) at=140n
.meas tran start_r1c1_qb find v(xtile.r1c1_qb) at=140n
.meas tran start_r1c1 param='start_r1c1_q-start_r1c1_qb'
.save v(xtile.r1c2_q) v(xtile.r1c2_qb)
.meas tran start_r1c2_q find v(xtile.r1c2_q) at=140n
.meas tran start_r1c2_qb find v(xtile.r1c2_qb) at=140n
.meas tran start_r1c2 param='start_r1c2_q-start_r1c2_qb'
.save v(xtile.r1c3_q) v(xtile.r1c3_qb)
.meas tran start_r1c3_q find v(xtile.r1c3_q) at=140n
.meas tran start_r1c3_qb find v(xtile.r1c3_qb) at=140n
.meas tran start_r1c3 param='start_r1c3_q-start_r1c3_qb'
.save v(xtile.r2c0_q) v(xtile.r2c0_qb)
.meas tran start_r2c0_q find v(xtile.r2c0_q) at=140n
.meas tran start_r2c0_qb find v(xtile.r2c0_qb) at=140n
.meas tran start_r2c0 param='start_r2c0_q-start_r2c0_qb'
.save v(xtile.r2c1_q) v(xtile.r2c1_qb)
.meas tran start_r2c1_q find v(xtile.r2c1_q) at=140n
.meas tran start_r2c1_qb find v(xtile.r2c1_qb) at=140n
.meas tran start_r2c1 param='start_r2c1_q-start_r2c1_qb'
.save v(xtile.r2c2_q) v(xtile.r2c2_qb)
.meas tran start_r2c2_q find v(xtile.r2c2_q) at=140n
.meas tran start_r2c2_qb find v(xtile.r2c2_qb) at=140n
.meas tran start_r2c2 param='start_r2c2_q-start_r2c2_qb'
.save v(xtile.r2c3_q) v(xtile.r2c3_qb)
.meas tran start_r2c3_q find v(xtile.r2c3_q) at=140n
.meas tran start_r2c3_qb find v(xtile.r2c3_qb) at=140n
.meas tran start_r2c3 param='start_r2c3_q-start_r2c3_qb'
.save v(xtile.r3c0_q) v(xtile.r3c0_qb)
.meas tran start_r3c0_q find v(xtile.r3c0_q) at=140n
.meas tran start_r3c0_qb find v(xtile.r3c0_qb) at=140n
.meas tran start_r3c0 param='start_r3c0_q-start_r3c0_qb'
.save v(xtile.r3c1_q) v(xtile.r3c1_qb)
.meas tran start_r3c1_q find v(xtile.r3c1_q) at=140n
.meas tran start_r3c1_qb find v(xtile.r3c1_qb) at=140n
.meas tran start_r3c1 param='start_r3c1_q-start_r3c1_qb'
.save v(xtile.r3c2_q) v(xtile.r3c2_qb)
.meas tran start_r3c2_q find v(xtile.r3c2_q) at=140n
.meas tran start_r3c2_qb find v(xtile.r3c2_qb) at=140n
.meas tran start_r3c2 param='start_r3c2_q-start_r3c2_qb'
.save v(xtile.r3c3_q) v(xtile.r3c3_qb)
.meas tran start_r3c3_q find v(xtile.r3c3_q) at=140n
.meas tran start_r3c3_qb find v(xtile.r3c3_qb) at=140n
.meas tran start_r3c3 param='start_r3c3_q-start_r3c3_qb'

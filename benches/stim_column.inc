* ------------------------------------------------------------------------------
* stim_column.inc    column access pattern on the digital rail
* ------------------------------------------------------------------------------
* Typed out by benches/stimulus.py; regenerate it, never edit it.

* W  1 0x5555
* W  2 0xAAAA
* R  1
* R  2

.csparam stim_stop=1050n
.csparam stim_first=150n

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
VCLK CLK 0 PULSE(0 1.8 0 1n 1n 11.5n 25n)
VRST_N RST_N 0 PWL(0 0 30n 0 31n 1.8)

* ------------------------------------------------------------------------------
* Access inputs
* ------------------------------------------------------------------------------
VCS CS 0 PWL(0n 0 140n 0 141n 1.8 860n 1.8 861n 0)
VWE WE 0 PWL(0n 0 60n 0 61n 1.8 460n 1.8 461n 0)
VA0 A0 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8 660n 1.8 661n
+ 0)
VA1 A1 0 PWL(0n 0 260n 0 261n 1.8 460n 1.8 461n 0 660n 0 661n 1.8)
VA2 A2 0 PWL(0n 0)
VA3 A3 0 PWL(0n 0)
VD0 D0 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8)
VD1 D1 0 PWL(0n 0 260n 0 261n 1.8)
VD2 D2 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8)
VD3 D3 0 PWL(0n 0 260n 0 261n 1.8)
VD4 D4 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8)
VD5 D5 0 PWL(0n 0 260n 0 261n 1.8)
VD6 D6 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8)
VD7 D7 0 PWL(0n 0 260n 0 261n 1.8)
VD8 D8 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8)
VD9 D9 0 PWL(0n 0 260n 0 261n 1.8)
VD10 D10 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8)
VD11 D11 0 PWL(0n 0 260n 0 261n 1.8)
VD12 D12 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8)
VD13 D13 0 PWL(0n 0 260n 0 261n 1.8)
VD14 D14 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8)
VD15 D15 0 PWL(0n 0 260n 0 261n 1.8)

* ------------------------------------------------------------------------------
* Starting state, the complement of each cell's first write
* ------------------------------------------------------------------------------
.ic v(xcell_r1c0.q)=0 v(xcell_r1c0.qb)={vdd}
.ic v(xcell_r1c1.q)={vdd} v(xcell_r1c1.qb)=0
.ic v(xcell_r1c2.q)=0 v(xcell_r1c2.qb)={vdd}
.ic v(xcell_r1c3.q)={vdd} v(xcell_r1c3.qb)=0
.ic v(xcell_r1c4.q)=0 v(xcell_r1c4.qb)={vdd}
.ic v(xcell_r1c5.q)={vdd} v(xcell_r1c5.qb)=0
.ic v(xcell_r1c6.q)=0 v(xcell_r1c6.qb)={vdd}
.ic v(xcell_r1c7.q)={vdd} v(xcell_r1c7.qb)=0
.ic v(xcell_r1c8.q)=0 v(xcell_r1c8.qb)={vdd}
.ic v(xcell_r1c9.q)={vdd} v(xcell_r1c9.qb)=0
.ic v(xcell_r1c10.q)=0 v(xcell_r1c10.qb)={vdd}
.ic v(xcell_r1c11.q)={vdd} v(xcell_r1c11.qb)=0
.ic v(xtile.r1c0_q)=0 v(xtile.r1c0_qb)={vdd}
.ic v(xtile.r1c1_q)={vdd} v(xtile.r1c1_qb)=0
.ic v(xtile.r1c2_q)=0 v(xtile.r1c2_qb)={vdd}
.ic v(xtile.r1c3_q)={vdd} v(xtile.r1c3_qb)=0
.ic v(xcell_r2c0.q)={vdd} v(xcell_r2c0.qb)=0
.ic v(xcell_r2c1.q)=0 v(xcell_r2c1.qb)={vdd}
.ic v(xcell_r2c2.q)={vdd} v(xcell_r2c2.qb)=0
.ic v(xcell_r2c3.q)=0 v(xcell_r2c3.qb)={vdd}
.ic v(xcell_r2c4.q)={vdd} v(xcell_r2c4.qb)=0
.ic v(xcell_r2c5.q)=0 v(xcell_r2c5.qb)={vdd}
.ic v(xcell_r2c6.q)={vdd} v(xcell_r2c6.qb)=0
.ic v(xcell_r2c7.q)=0 v(xcell_r2c7.qb)={vdd}
.ic v(xcell_r2c8.q)={vdd} v(xcell_r2c8.qb)=0
.ic v(xcell_r2c9.q)=0 v(xcell_r2c9.qb)={vdd}
.ic v(xcell_r2c10.q)={vdd} v(xcell_r2c10.qb)=0
.ic v(xcell_r2c11.q)=0 v(xcell_r2c11.qb)={vdd}
.ic v(xtile.r2c0_q)={vdd} v(xtile.r2c0_qb)=0
.ic v(xtile.r2c1_q)=0 v(xtile.r2c1_qb)={vdd}
.ic v(xtile.r2c2_q)={vdd} v(xtile.r2c2_qb)=0
.ic v(xtile.r2c3_q)=0 v(xtile.r2c3_qb)={vdd}

* Checked before the first capture
.save v(xcell_r1c0.q) v(xcell_r1c0.qb)
.meas tran start_r1c0_q find v(xcell_r1c0.q) at=140n
.meas tran start_r1c0_qb find v(xcell_r1c0.qb) at=140n
.meas tran start_r1c0 param='start_r1c0_q-start_r1c0_qb'
.save v(xcell_r1c1.q) v(xcell_r1c1.qb)
.meas tran start_r1c1_q find v(xcell_r1c1.q) at=140n
.meas tran start_r1c1_qb find v(xcell_r1c1.qb) at=140n
.meas tran start_r1c1 param='start_r1c1_q-start_r1c1_qb'
.save v(xcell_r1c2.q) v(xcell_r1c2.qb)
.meas tran start_r1c2_q find v(xcell_r1c2.q) at=140n
.meas tran start_r1c2_qb find v(xcell_r1c2.qb) at=140n
.meas tran start_r1c2 param='start_r1c2_q-start_r1c2_qb'
.save v(xcell_r1c3.q) v(xcell_r1c3.qb)
.meas tran start_r1c3_q find v(xcell_r1c3.q) at=140n
.meas tran start_r1c3_qb find v(xcell_r1c3.qb) at=140n
.meas tran start_r1c3 param='start_r1c3_q-start_r1c3_qb'
.save v(xcell_r1c4.q) v(xcell_r1c4.qb)
.meas tran start_r1c4_q find v(xcell_r1c4.q) at=140n
.meas tran start_r1c4_qb find v(xcell_r1c4.qb) at=140n
.meas tran start_r1c4 param='start_r1c4_q-start_r1c4_qb'
.save v(xcell_r1c5.q) v(xcell_r1c5.qb)
.meas tran start_r1c5_q find v(xcell_r1c5.q) at=140n
.meas tran start_r1c5_qb find v(xcell_r1c5.qb) at=140n
.meas tran start_r1c5 param='start_r1c5_q-start_r1c5_qb'
.save v(xcell_r1c6.q) v(xcell_r1c6.qb)
.meas tran start_r1c6_q find v(xcell_r1c6.q) at=140n
.meas tran start_r1c6_qb find v(xcell_r1c6.qb) at=140n
.meas tran start_r1c6 param='start_r1c6_q-start_r1c6_qb'
.save v(xcell_r1c7.q) v(xcell_r1c7.qb)
.meas tran start_r1c7_q find v(xcell_r1c7.q) at=140n
.meas tran start_r1c7_qb find v(xcell_r1c7.qb) at=140n
.meas tran start_r1c7 param='start_r1c7_q-start_r1c7_qb'
.save v(xcell_r1c8.q) v(xcell_r1c8.qb)
.meas tran start_r1c8_q find v(xcell_r1c8.q) at=140n
.meas tran start_r1c8_qb find v(xcell_r1c8.qb) at=140n
.meas tran start_r1c8 param='start_r1c8_q-start_r1c8_qb'
.save v(xcell_r1c9.q) v(xcell_r1c9.qb)
.meas tran start_r1c9_q find v(xcell_r1c9.q) at=140n
.meas tran start_r1c9_qb find v(xcell_r1c9.qb) at=140n
.meas tran start_r1c9 param='start_r1c9_q-start_r1c9_qb'
.save v(xcell_r1c10.q) v(xcell_r1c10.qb)
.meas tran start_r1c10_q find v(xcell_r1c10.q) at=140n
.meas tran start_r1c10_qb find v(xcell_r1c10.qb) at=140n
.meas tran start_r1c10 param='start_r1c10_q-start_r1c10_qb'
.save v(xcell_r1c11.q) v(xcell_r1c11.qb)
.meas tran start_r1c11_q find v(xcell_r1c11.q) at=140n
.meas tran start_r1c11_qb find v(xcell_r1c11.qb) at=140n
.meas tran start_r1c11 param='start_r1c11_q-start_r1c11_qb'
.save v(xtile.r1c0_q) v(xtile.r1c0_qb)
.meas tran start_r1c12_q find v(xtile.r1c0_q) at=140n
.meas tran start_r1c12_qb find v(xtile.r1c0_qb) at=140n
.meas tran start_r1c12 param='start_r1c12_q-start_r1c12_qb'
.save v(xtile.r1c1_q) v(xtile.r1c1_qb)
.meas tran start_r1c13_q find v(xtile.r1c1_q) at=140n
.meas tran start_r1c13_qb find v(xtile.r1c1_qb) at=140n
.meas tran start_r1c13 param='start_r1c13_q-start_r1c13_qb'
.save v(xtile.r1c2_q) v(xtile.r1c2_qb)
.meas tran start_r1c14_q find v(xtile.r1c2_q) at=140n
.meas tran start_r1c14_qb find v(xtile.r1c2_qb) at=140n
.meas tran start_r1c14 param='start_r1c14_q-start_r1c14_qb'
.save v(xtile.r1c3_q) v(xtile.r1c3_qb)
.meas tran start_r1c15_q find v(xtile.r1c3_q) at=140n
.meas tran start_r1c15_qb find v(xtile.r1c3_qb) at=140n
.meas tran start_r1c15 param='start_r1c15_q-start_r1c15_qb'
.save v(xcell_r2c0.q) v(xcell_r2c0.qb)
.meas tran start_r2c0_q find v(xcell_r2c0.q) at=140n
.meas tran start_r2c0_qb find v(xcell_r2c0.qb) at=140n
.meas tran start_r2c0 param='start_r2c0_q-start_r2c0_qb'
.save v(xcell_r2c1.q) v(xcell_r2c1.qb)
.meas tran start_r2c1_q find v(xcell_r2c1.q) at=140n
.meas tran start_r2c1_qb find v(xcell_r2c1.qb) at=140n
.meas tran start_r2c1 param='start_r2c1_q-start_r2c1_qb'
.save v(xcell_r2c2.q) v(xcell_r2c2.qb)
.meas tran start_r2c2_q find v(xcell_r2c2.q) at=140n
.meas tran start_r2c2_qb find v(xcell_r2c2.qb) at=140n
.meas tran start_r2c2 param='start_r2c2_q-start_r2c2_qb'
.save v(xcell_r2c3.q) v(xcell_r2c3.qb)
.meas tran start_r2c3_q find v(xcell_r2c3.q) at=140n
.meas tran start_r2c3_qb find v(xcell_r2c3.qb) at=140n
.meas tran start_r2c3 param='start_r2c3_q-start_r2c3_qb'
.save v(xcell_r2c4.q) v(xcell_r2c4.qb)
.meas tran start_r2c4_q find v(xcell_r2c4.q) at=140n
.meas tran start_r2c4_qb find v(xcell_r2c4.qb) at=140n
.meas tran start_r2c4 param='start_r2c4_q-start_r2c4_qb'
.save v(xcell_r2c5.q) v(xcell_r2c5.qb)
.meas tran start_r2c5_q find v(xcell_r2c5.q) at=140n
.meas tran start_r2c5_qb find v(xcell_r2c5.qb) at=140n
.meas tran start_r2c5 param='start_r2c5_q-start_r2c5_qb'
.save v(xcell_r2c6.q) v(xcell_r2c6.qb)
.meas tran start_r2c6_q find v(xcell_r2c6.q) at=140n
.meas tran start_r2c6_qb find v(xcell_r2c6.qb) at=140n
.meas tran start_r2c6 param='start_r2c6_q-start_r2c6_qb'
.save v(xcell_r2c7.q) v(xcell_r2c7.qb)
.meas tran start_r2c7_q find v(xcell_r2c7.q) at=140n
.meas tran start_r2c7_qb find v(xcell_r2c7.qb) at=140n
.meas tran start_r2c7 param='start_r2c7_q-start_r2c7_qb'
.save v(xcell_r2c8.q) v(xcell_r2c8.qb)
.meas tran start_r2c8_q find v(xcell_r2c8.q) at=140n
.meas tran start_r2c8_qb find v(xcell_r2c8.qb) at=140n
.meas tran start_r2c8 param='start_r2c8_q-start_r2c8_qb'
.save v(xcell_r2c9.q) v(xcell_r2c9.qb)
.meas tran start_r2c9_q find v(xcell_r2c9.q) at=140n
.meas tran start_r2c9_qb find v(xcell_r2c9.qb) at=140n
.meas tran start_r2c9 param='start_r2c9_q-start_r2c9_qb'
.save v(xcell_r2c10.q) v(xcell_r2c10.qb)
.meas tran start_r2c10_q find v(xcell_r2c10.q) at=140n
.meas tran start_r2c10_qb find v(xcell_r2c10.qb) at=140n
.meas tran start_r2c10 param='start_r2c10_q-start_r2c10_qb'
.save v(xcell_r2c11.q) v(xcell_r2c11.qb)
.meas tran start_r2c11_q find v(xcell_r2c11.q) at=140n
.meas tran start_r2c11_qb find v(xcell_r2c11.qb) at=140n
.meas tran start_r2c11 param='start_r2c11_q-start_r2c11_qb'
.save v(xtile.r2c0_q) v(xtile.r2c0_qb)
.meas tran start_r2c12_q find v(xtile.r2c0_q) at=140n
.meas tran start_r2c12_qb find v(xtile.r2c0_qb) at=140n
.meas tran start_r2c12 param='start_r2c12_q-start_r2c12_qb'
.save v(xtile.r2c1_q) v(xtile.r2c1_qb)
.meas tran start_r2c13_q find v(xtile.r2c1_q) at=140n
.meas tran start_r2c13_qb find v(xtile.r2c1_qb) at=140n
.meas tran start_r2c13 param='start_r2c13_q-start_r2c13_qb'
.save v(xtile.r2c2_q) v(xtile.r2c2_qb)
.meas tran start_r2c14_q find v(xtile.r2c2_q) at=140n
.meas tran start_r2c14_qb find v(xtile.r2c2_qb) at=140n
.meas tran start_r2c14 param='start_r2c14_q-start_r2c14_qb'
.save v(xtile.r2c3_q) v(xtile.r2c3_qb)
.meas tran start_r2c15_q find v(xtile.r2c3_q) at=140n
.meas tran start_r2c15_qb find v(xtile.r2c3_qb) at=140n
.meas tran start_r2c15 param='start_r2c15_q-start_r2c15_qb'

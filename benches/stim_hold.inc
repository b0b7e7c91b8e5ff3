* ------------------------------------------------------------------------------
* stim_hold.inc    checkerboard held by every cell
* ------------------------------------------------------------------------------
* Typed out by benches/stimulus.py; regenerate it, never edit it.

.ic v(xsram.xarray.xcell_r0c0.q)={vdd} v(xsram.xarray.xcell_r0c0.qb)=0
.ic v(xsram.xarray.xcell_r0c1.q)=0 v(xsram.xarray.xcell_r0c1.qb)={vdd}
.ic v(xsram.xarray.xcell_r0c2.q)={vdd} v(xsram.xarray.xcell_r0c2.qb)=0
.ic v(xsram.xarray.xcell_r0c3.q)=0 v(xsram.xarray.xcell_r0c3.qb)={vdd}
.ic v(xsram.xarray.xcell_r0c4.q)={vdd} v(xsram.xarray.xcell_r0c4.qb)=0
.ic v(xsram.xarray.xcell_r0c5.q)=0 v(xsram.xarray.xcell_r0c5.qb)={vdd}
.ic v(xsram.xarray.xcell_r0c6.q)={vdd} v(xsram.xarray.xcell_r0c6.qb)=0
.ic v(xsram.xarray.xcell_r0c7.q)=0 v(xsram.xarray.xcell_r0c7.qb)={vdd}
.ic v(xsram.xarray.xcell_r0c8.q)={vdd} v(xsram.xarray.xcell_r0c8.qb)=0
.ic v(xsram.xarray.xcell_r0c9.q)=0 v(xsram.xarray.xcell_r0c9.qb)={vdd}
.ic v(xsram.xarray.xcell_r0c10.q)={vdd} v(xsram.xarray.xcell_r0c10.qb)=0
.ic v(xsram.xarray.xcell_r0c11.q)=0 v(xsram.xarray.xcell_r0c11.qb)={vdd}
.ic v(xsram.xarray.xcell_r0c12.q)={vdd} v(xsram.xarray.xcell_r0c12.qb)=0
.ic v(xsram.xarray.xcell_r0c13.q)=0 v(xsram.xarray.xcell_r0c13.qb)={vdd}
.ic v(xsram.xarray.xcell_r0c14.q)={vdd} v(xsram.xarray.xcell_r0c14.qb)=0
.ic v(xsram.xarray.xcell_r0c15.q)=0 v(xsram.xarray.xcell_r0c15.qb)={vdd}
.ic v(xsram.xarray.xcell_r1c0.q)=0 v(xsram.xarray.xcell_r1c0.qb)={vdd}
.ic v(xsram.xarray.xcell_r1c1.q)={vdd} v(xsram.xarray.xcell_r1c1.qb)=0
.ic v(xsram.xarray.xcell_r1c2.q)=0 v(xsram.xarray.xcell_r1c2.qb)={vdd}
.ic v(xsram.xarray.xcell_r1c3.q)={vdd} v(xsram.xarray.xcell_r1c3.qb)=0
.ic v(xsram.xarray.xcell_r1c4.q)=0 v(xsram.xarray.xcell_r1c4.qb)={vdd}
.ic v(xsram.xarray.xcell_r1c5.q)={vdd} v(xsram.xarray.xcell_r1c5.qb)=0
.ic v(xsram.xarray.xcell_r1c6.q)=0 v(xsram.xarray.xcell_r1c6.qb)={vdd}
.ic v(xsram.xarray.xcell_r1c7.q)={vdd} v(xsram.xarray.xcell_r1c7.qb)=0
.ic v(xsram.xarray.xcell_r1c8.q)=0 v(xsram.xarray.xcell_r1c8.qb)={vdd}
.ic v(xsram.xarray.xcell_r1c9.q)={vdd} v(xsram.xarray.xcell_r1c9.qb)=0
.ic v(xsram.xarray.xcell_r1c10.q)=0 v(xsram.xarray.xcell_r1c10.qb)={vdd}
.ic v(xsram.xarray.xcell_r1c11.q)={vdd} v(xsram.xarray.xcell_r1c11.qb)=0
.ic v(xsram.xarray.xcell_r1c12.q)=0 v(xsram.xarray.xcell_r1c12.qb)={vdd}
.ic v(xsram.xarray.xcell_r1c13.q)={vdd} v(xsram.xarray.xcell_r1c13.qb)=0
.ic v(xsram.xarray.xcell_r1c14.q)=0 v(xsram.xarray.xcell_r1c14.qb)={vdd}
.ic v(xsram.xarray.xcell_r1c15.q)={vdd} v(xsram.xarray.xcell_r1c15.qb)=0
.ic v(xsram.xarray.xcell_r2c0.q)={vdd} v(xsram.xarray.xcell_r2c0.qb)=0
.ic v(xsram.xarray.xcell_r2c1.q)=0 v(xsram.xarray.xcell_r2c1.qb)={vdd}
.ic v(xsram.xarray.xcell_r2c2.q)={vdd} v(xsram.xarray.xcell_r2c2.qb)=0
.ic v(xsram.xarray.xcell_r2c3.q)=0 v(xsram.xarray.xcell_r2c3.qb)={vdd}
.ic v(xsram.xarray.xcell_r2c4.q)={vdd} v(xsram.xarray.xcell_r2c4.qb)=0
.ic v(xsram.xarray.xcell_r2c5.q)=0 v(xsram.xarray.xcell_r2c5.qb)={vdd}
.ic v(xsram.xarray.xcell_r2c6.q)={vdd} v(xsram.xarray.xcell_r2c6.qb)=0
.ic v(xsram.xarray.xcell_r2c7.q)=0 v(xsram.xarray.xcell_r2c7.qb)={vdd}
.ic v(xsram.xarray.xcell_r2c8.q)={vdd} v(xsram.xarray.xcell_r2c8.qb)=0
.ic v(xsram.xarray.xcell_r2c9.q)=0 v(xsram.xarray.xcell_r2c9.qb)={vdd}
.ic v(xsram.xarray.xcell_r2c10.q)={vdd} v(xsram.xarray.xcell_r2c10.qb)=0
.ic v(xsram.xarray.xcell_r2c11.q)=0 v(xsram.xarray.xcell_r2c11.qb)={vdd}
.ic v(xsram.xarray.xcell_r2c12.q)={vdd} v(xsram.xarray.xcell_r2c12.qb)=0
.ic v(xsram.xarray.xcell_r2c13.q)=0 v(xsram.xarray.xcell_r2c13.qb)={vdd}
.ic v(xsram.xarray.xcell_r2c14.q)={vdd} v(xsram.xarray.xcell_r2c14.qb)=0
.ic v(xsram.xarray.xcell_r2c15.q)=0 v(xsram.xarray.xcell_r2c15.qb)={vdd}
.ic v(xsram.xarray.xcell_r3c0.q)=0 v(xsram.xarray.xcell_r3c0.qb)={vdd}
.ic v(xsram.xarray.xcell_r3c1.q)={vdd} v(xsram.xarray.xcell_r3c1.qb)=0
.ic v(xsram.xarray.xcell_r3c2.q)=0 v(xsram.xarray.xcell_r3c2.qb)={vdd}
.ic v(xsram.xarray.xcell_r3c3.q)={vdd} v(xsram.xarray.xcell_r3c3.qb)=0
.ic v(xsram.xarray.xcell_r3c4.q)=0 v(xsram.xarray.xcell_r3c4.qb)={vdd}
.ic v(xsram.xarray.xcell_r3c5.q)={vdd} v(xsram.xarray.xcell_r3c5.qb)=0
.ic v(xsram.xarray.xcell_r3c6.q)=0 v(xsram.xarray.xcell_r3c6.qb)={vdd}
.ic v(xsram.xarray.xcell_r3c7.q)={vdd} v(xsram.xarray.xcell_r3c7.qb)=0
.ic v(xsram.xarray.xcell_r3c8.q)=0 v(xsram.xarray.xcell_r3c8.qb)={vdd}
.ic v(xsram.xarray.xcell_r3c9.q)={vdd} v(xsram.xarray.xcell_r3c9.qb)=0
.ic v(xsram.xarray.xcell_r3c10.q)=0 v(xsram.xarray.xcell_r3c10.qb)={vdd}
.ic v(xsram.xarray.xcell_r3c11.q)={vdd} v(xsram.xarray.xcell_r3c11.qb)=0
.ic v(xsram.xarray.xcell_r3c12.q)=0 v(xsram.xarray.xcell_r3c12.qb)={vdd}
.ic v(xsram.xarray.xcell_r3c13.q)={vdd} v(xsram.xarray.xcell_r3c13.qb)=0
.ic v(xsram.xarray.xcell_r3c14.q)=0 v(xsram.xarray.xcell_r3c14.qb)={vdd}
.ic v(xsram.xarray.xcell_r3c15.q)={vdd} v(xsram.xarray.xcell_r3c15.qb)=0
.ic v(xsram.xarray.xcell_r4c0.q)={vdd} v(xsram.xarray.xcell_r4c0.qb)=0
.ic v(xsram.xarray.xcell_r4c1.q)=0 v(xsram.xarray.xcell_r4c1.qb)={vdd}
.ic v(xsram.xarray.xcell_r4c2.q)={vdd} v(xsram.xarray.xcell_r4c2.qb)=0
.ic v(xsram.xarray.xcell_r4c3.q)=0 v(xsram.xarray.xcell_r4c3.qb)={vdd}
.ic v(xsram.xarray.xcell_r4c4.q)={vdd} v(xsram.xarray.xcell_r4c4.qb)=0
.ic v(xsram.xarray.xcell_r4c5.q)=0 v(xsram.xarray.xcell_r4c5.qb)={vdd}
.ic v(xsram.xarray.xcell_r4c6.q)={vdd} v(xsram.xarray.xcell_r4c6.qb)=0
.ic v(xsram.xarray.xcell_r4c7.q)=0 v(xsram.xarray.xcell_r4c7.qb)={vdd}
.ic v(xsram.xarray.xcell_r4c8.q)={vdd} v(xsram.xarray.xcell_r4c8.qb)=0
.ic v(xsram.xarray.xcell_r4c9.q)=0 v(xsram.xarray.xcell_r4c9.qb)={vdd}
.ic v(xsram.xarray.xcell_r4c10.q)={vdd} v(xsram.xarray.xcell_r4c10.qb)=0
.ic v(xsram.xarray.xcell_r4c11.q)=0 v(xsram.xarray.xcell_r4c11.qb)={vdd}
.ic v(xsram.xarray.xcell_r4c12.q)={vdd} v(xsram.xarray.xcell_r4c12.qb)=0
.ic v(xsram.xarray.xcell_r4c13.q)=0 v(xsram.xarray.xcell_r4c13.qb)={vdd}
.ic v(xsram.xarray.xcell_r4c14.q)={vdd} v(xsram.xarray.xcell_r4c14.qb)=0
.ic v(xsram.xarray.xcell_r4c15.q)=0 v(xsram.xarray.xcell_r4c15.qb)={vdd}
.ic v(xsram.xarray.xcell_r5c0.q)=0 v(xsram.xarray.xcell_r5c0.qb)={vdd}
.ic v(xsram.xarray.xcell_r5c1.q)={vdd} v(xsram.xarray.xcell_r5c1.qb)=0
.ic v(xsram.xarray.xcell_r5c2.q)=0 v(xsram.xarray.xcell_r5c2.qb)={vdd}
.ic v(xsram.xarray.xcell_r5c3.q)={vdd} v(xsram.xarray.xcell_r5c3.qb)=0
.ic v(xsram.xarray.xcell_r5c4.q)=0 v(xsram.xarray.xcell_r5c4.qb)={vdd}
.ic v(xsram.xarray.xcell_r5c5.q)={vdd} v(xsram.xarray.xcell_r5c5.qb)=0
.ic v(xsram.xarray.xcell_r5c6.q)=0 v(xsram.xarray.xcell_r5c6.qb)={vdd}
.ic v(xsram.xarray.xcell_r5c7.q)={vdd} v(xsram.xarray.xcell_r5c7.qb)=0
.ic v(xsram.xarray.xcell_r5c8.q)=0 v(xsram.xarray.xcell_r5c8.qb)={vdd}
.ic v(xsram.xarray.xcell_r5c9.q)={vdd} v(xsram.xarray.xcell_r5c9.qb)=0
.ic v(xsram.xarray.xcell_r5c10.q)=0 v(xsram.xarray.xcell_r5c10.qb)={vdd}
.ic v(xsram.xarray.xcell_r5c11.q)={vdd} v(xsram.xarray.xcell_r5c11.qb)=0
.ic v(xsram.xarray.xcell_r5c12.q)=0 v(xsram.xarray.xcell_r5c12.qb)={vdd}
.ic v(xsram.xarray.xcell_r5c13.q)={vdd} v(xsram.xarray.xcell_r5c13.qb)=0
.ic v(xsram.xarray.xcell_r5c14.q)=0 v(xsram.xarray.xcell_r5c14.qb)={vdd}
.ic v(xsram.xarray.xcell_r5c15.q)={vdd} v(xsram.xarray.xcell_r5c15.qb)=0
.ic v(xsram.xarray.xcell_r6c0.q)={vdd} v(xsram.xarray.xcell_r6c0.qb)=0
.ic v(xsram.xarray.xcell_r6c1.q)=0 v(xsram.xarray.xcell_r6c1.qb)={vdd}
.ic v(xsram.xarray.xcell_r6c2.q)={vdd} v(xsram.xarray.xcell_r6c2.qb)=0
.ic v(xsram.xarray.xcell_r6c3.q)=0 v(xsram.xarray.xcell_r6c3.qb)={vdd}
.ic v(xsram.xarray.xcell_r6c4.q)={vdd} v(xsram.xarray.xcell_r6c4.qb)=0
.ic v(xsram.xarray.xcell_r6c5.q)=0 v(xsram.xarray.xcell_r6c5.qb)={vdd}
.ic v(xsram.xarray.xcell_r6c6.q)={vdd} v(xsram.xarray.xcell_r6c6.qb)=0
.ic v(xsram.xarray.xcell_r6c7.q)=0 v(xsram.xarray.xcell_r6c7.qb)={vdd}
.ic v(xsram.xarray.xcell_r6c8.q)={vdd} v(xsram.xarray.xcell_r6c8.qb)=0
.ic v(xsram.xarray.xcell_r6c9.q)=0 v(xsram.xarray.xcell_r6c9.qb)={vdd}
.ic v(xsram.xarray.xcell_r6c10.q)={vdd} v(xsram.xarray.xcell_r6c10.qb)=0
.ic v(xsram.xarray.xcell_r6c11.q)=0 v(xsram.xarray.xcell_r6c11.qb)={vdd}
.ic v(xsram.xarray.xcell_r6c12.q)={vdd} v(xsram.xarray.xcell_r6c12.qb)=0
.ic v(xsram.xarray.xcell_r6c13.q)=0 v(xsram.xarray.xcell_r6c13.qb)={vdd}
.ic v(xsram.xarray.xcell_r6c14.q)={vdd} v(xsram.xarray.xcell_r6c14.qb)=0
.ic v(xsram.xarray.xcell_r6c15.q)=0 v(xsram.xarray.xcell_r6c15.qb)={vdd}
.ic v(xsram.xarray.xcell_r7c0.q)=0 v(xsram.xarray.xcell_r7c0.qb)={vdd}
.ic v(xsram.xarray.xcell_r7c1.q)={vdd} v(xsram.xarray.xcell_r7c1.qb)=0
.ic v(xsram.xarray.xcell_r7c2.q)=0 v(xsram.xarray.xcell_r7c2.qb)={vdd}
.ic v(xsram.xarray.xcell_r7c3.q)={vdd} v(xsram.xarray.xcell_r7c3.qb)=0
.ic v(xsram.xarray.xcell_r7c4.q)=0 v(xsram.xarray.xcell_r7c4.qb)={vdd}
.ic v(xsram.xarray.xcell_r7c5.q)={vdd} v(xsram.xarray.xcell_r7c5.qb)=0
.ic v(xsram.xarray.xcell_r7c6.q)=0 v(xsram.xarray.xcell_r7c6.qb)={vdd}
.ic v(xsram.xarray.xcell_r7c7.q)={vdd} v(xsram.xarray.xcell_r7c7.qb)=0
.ic v(xsram.xarray.xcell_r7c8.q)=0 v(xsram.xarray.xcell_r7c8.qb)={vdd}
.ic v(xsram.xarray.xcell_r7c9.q)={vdd} v(xsram.xarray.xcell_r7c9.qb)=0
.ic v(xsram.xarray.xcell_r7c10.q)=0 v(xsram.xarray.xcell_r7c10.qb)={vdd}
.ic v(xsram.xarray.xcell_r7c11.q)={vdd} v(xsram.xarray.xcell_r7c11.qb)=0
.ic v(xsram.xarray.xcell_r7c12.q)=0 v(xsram.xarray.xcell_r7c12.qb)={vdd}
.ic v(xsram.xarray.xcell_r7c13.q)={vdd} v(xsram.xarray.xcell_r7c13.qb)=0
.ic v(xsram.xarray.xcell_r7c14.q)=0 v(xsram.xarray.xcell_r7c14.qb)={vdd}
.ic v(xsram.xarray.xcell_r7c15.q)={vdd} v(xsram.xarray.xcell_r7c15.qb)=0
.ic v(xsram.xarray.xcell_r8c0.q)={vdd} v(xsram.xarray.xcell_r8c0.qb)=0
.ic v(xsram.xarray.xcell_r8c1.q)=0 v(xsram.xarray.xcell_r8c1.qb)={vdd}
.ic v(xsram.xarray.xcell_r8c2.q)={vdd} v(xsram.xarray.xcell_r8c2.qb)=0
.ic v(xsram.xarray.xcell_r8c3.q)=0 v(xsram.xarray.xcell_r8c3.qb)={vdd}
.ic v(xsram.xarray.xcell_r8c4.q)={vdd} v(xsram.xarray.xcell_r8c4.qb)=0
.ic v(xsram.xarray.xcell_r8c5.q)=0 v(xsram.xarray.xcell_r8c5.qb)={vdd}
.ic v(xsram.xarray.xcell_r8c6.q)={vdd} v(xsram.xarray.xcell_r8c6.qb)=0
.ic v(xsram.xarray.xcell_r8c7.q)=0 v(xsram.xarray.xcell_r8c7.qb)={vdd}
.ic v(xsram.xarray.xcell_r8c8.q)={vdd} v(xsram.xarray.xcell_r8c8.qb)=0
.ic v(xsram.xarray.xcell_r8c9.q)=0 v(xsram.xarray.xcell_r8c9.qb)={vdd}
.ic v(xsram.xarray.xcell_r8c10.q)={vdd} v(xsram.xarray.xcell_r8c10.qb)=0
.ic v(xsram.xarray.xcell_r8c11.q)=0 v(xsram.xarray.xcell_r8c11.qb)={vdd}
.ic v(xsram.xarray.xcell_r8c12.q)={vdd} v(xsram.xarray.xcell_r8c12.qb)=0
.ic v(xsram.xarray.xcell_r8c13.q)=0 v(xsram.xarray.xcell_r8c13.qb)={vdd}
.ic v(xsram.xarray.xcell_r8c14.q)={vdd} v(xsram.xarray.xcell_r8c14.qb)=0
.ic v(xsram.xarray.xcell_r8c15.q)=0 v(xsram.xarray.xcell_r8c15.qb)={vdd}
.ic v(xsram.xarray.xcell_r9c0.q)=0 v(xsram.xarray.xcell_r9c0.qb)={vdd}
.ic v(xsram.xarray.xcell_r9c1.q)={vdd} v(xsram.xarray.xcell_r9c1.qb)=0
.ic v(xsram.xarray.xcell_r9c2.q)=0 v(xsram.xarray.xcell_r9c2.qb)={vdd}
.ic v(xsram.xarray.xcell_r9c3.q)={vdd} v(xsram.xarray.xcell_r9c3.qb)=0
.ic v(xsram.xarray.xcell_r9c4.q)=0 v(xsram.xarray.xcell_r9c4.qb)={vdd}
.ic v(xsram.xarray.xcell_r9c5.q)={vdd} v(xsram.xarray.xcell_r9c5.qb)=0
.ic v(xsram.xarray.xcell_r9c6.q)=0 v(xsram.xarray.xcell_r9c6.qb)={vdd}
.ic v(xsram.xarray.xcell_r9c7.q)={vdd} v(xsram.xarray.xcell_r9c7.qb)=0
.ic v(xsram.xarray.xcell_r9c8.q)=0 v(xsram.xarray.xcell_r9c8.qb)={vdd}
.ic v(xsram.xarray.xcell_r9c9.q)={vdd} v(xsram.xarray.xcell_r9c9.qb)=0
.ic v(xsram.xarray.xcell_r9c10.q)=0 v(xsram.xarray.xcell_r9c10.qb)={vdd}
.ic v(xsram.xarray.xcell_r9c11.q)={vdd} v(xsram.xarray.xcell_r9c11.qb)=0
.ic v(xsram.xarray.xcell_r9c12.q)=0 v(xsram.xarray.xcell_r9c12.qb)={vdd}
.ic v(xsram.xarray.xcell_r9c13.q)={vdd} v(xsram.xarray.xcell_r9c13.qb)=0
.ic v(xsram.xarray.xcell_r9c14.q)=0 v(xsram.xarray.xcell_r9c14.qb)={vdd}
.ic v(xsram.xarray.xcell_r9c15.q)={vdd} v(xsram.xarray.xcell_r9c15.qb)=0
.ic v(xsram.xarray.xcell_r10c0.q)={vdd} v(xsram.xarray.xcell_r10c0.qb)=0
.ic v(xsram.xarray.xcell_r10c1.q)=0 v(xsram.xarray.xcell_r10c1.qb)={vdd}
.ic v(xsram.xarray.xcell_r10c2.q)={vdd} v(xsram.xarray.xcell_r10c2.qb)=0
.ic v(xsram.xarray.xcell_r10c3.q)=0 v(xsram.xarray.xcell_r10c3.qb)={vdd}
.ic v(xsram.xarray.xcell_r10c4.q)={vdd} v(xsram.xarray.xcell_r10c4.qb)=0
.ic v(xsram.xarray.xcell_r10c5.q)=0 v(xsram.xarray.xcell_r10c5.qb)={vdd}
.ic v(xsram.xarray.xcell_r10c6.q)={vdd} v(xsram.xarray.xcell_r10c6.qb)=0
.ic v(xsram.xarray.xcell_r10c7.q)=0 v(xsram.xarray.xcell_r10c7.qb)={vdd}
.ic v(xsram.xarray.xcell_r10c8.q)={vdd} v(xsram.xarray.xcell_r10c8.qb)=0
.ic v(xsram.xarray.xcell_r10c9.q)=0 v(xsram.xarray.xcell_r10c9.qb)={vdd}
.ic v(xsram.xarray.xcell_r10c10.q)={vdd} v(xsram.xarray.xcell_r10c10.qb)=0
.ic v(xsram.xarray.xcell_r10c11.q)=0 v(xsram.xarray.xcell_r10c11.qb)={vdd}
.ic v(xsram.xarray.xcell_r10c12.q)={vdd} v(xsram.xarray.xcell_r10c12.qb)=0
.ic v(xsram.xarray.xcell_r10c13.q)=0 v(xsram.xarray.xcell_r10c13.qb)={vdd}
.ic v(xsram.xarray.xcell_r10c14.q)={vdd} v(xsram.xarray.xcell_r10c14.qb)=0
.ic v(xsram.xarray.xcell_r10c15.q)=0 v(xsram.xarray.xcell_r10c15.qb)={vdd}
.ic v(xsram.xarray.xcell_r11c0.q)=0 v(xsram.xarray.xcell_r11c0.qb)={vdd}
.ic v(xsram.xarray.xcell_r11c1.q)={vdd} v(xsram.xarray.xcell_r11c1.qb)=0
.ic v(xsram.xarray.xcell_r11c2.q)=0 v(xsram.xarray.xcell_r11c2.qb)={vdd}
.ic v(xsram.xarray.xcell_r11c3.q)={vdd} v(xsram.xarray.xcell_r11c3.qb)=0
.ic v(xsram.xarray.xcell_r11c4.q)=0 v(xsram.xarray.xcell_r11c4.qb)={vdd}
.ic v(xsram.xarray.xcell_r11c5.q)={vdd} v(xsram.xarray.xcell_r11c5.qb)=0
.ic v(xsram.xarray.xcell_r11c6.q)=0 v(xsram.xarray.xcell_r11c6.qb)={vdd}
.ic v(xsram.xarray.xcell_r11c7.q)={vdd} v(xsram.xarray.xcell_r11c7.qb)=0
.ic v(xsram.xarray.xcell_r11c8.q)=0 v(xsram.xarray.xcell_r11c8.qb)={vdd}
.ic v(xsram.xarray.xcell_r11c9.q)={vdd} v(xsram.xarray.xcell_r11c9.qb)=0
.ic v(xsram.xarray.xcell_r11c10.q)=0 v(xsram.xarray.xcell_r11c10.qb)={vdd}
.ic v(xsram.xarray.xcell_r11c11.q)={vdd} v(xsram.xarray.xcell_r11c11.qb)=0
.ic v(xsram.xarray.xcell_r11c12.q)=0 v(xsram.xarray.xcell_r11c12.qb)={vdd}
.ic v(xsram.xarray.xcell_r11c13.q)={vdd} v(xsram.xarray.xcell_r11c13.qb)=0
.ic v(xsram.xarray.xcell_r11c14.q)=0 v(xsram.xarray.xcell_r11c14.qb)={vdd}
.ic v(xsram.xarray.xcell_r11c15.q)={vdd} v(xsram.xarray.xcell_r11c15.qb)=0
.ic v(xsram.xarray.xcell_r12c0.q)={vdd} v(xsram.xarray.xcell_r12c0.qb)=0
.ic v(xsram.xarray.xcell_r12c1.q)=0 v(xsram.xarray.xcell_r12c1.qb)={vdd}
.ic v(xsram.xarray.xcell_r12c2.q)={vdd} v(xsram.xarray.xcell_r12c2.qb)=0
.ic v(xsram.xarray.xcell_r12c3.q)=0 v(xsram.xarray.xcell_r12c3.qb)={vdd}
.ic v(xsram.xarray.xcell_r12c4.q)={vdd} v(xsram.xarray.xcell_r12c4.qb)=0
.ic v(xsram.xarray.xcell_r12c5.q)=0 v(xsram.xarray.xcell_r12c5.qb)={vdd}
.ic v(xsram.xarray.xcell_r12c6.q)={vdd} v(xsram.xarray.xcell_r12c6.qb)=0
.ic v(xsram.xarray.xcell_r12c7.q)=0 v(xsram.xarray.xcell_r12c7.qb)={vdd}
.ic v(xsram.xarray.xcell_r12c8.q)={vdd} v(xsram.xarray.xcell_r12c8.qb)=0
.ic v(xsram.xarray.xcell_r12c9.q)=0 v(xsram.xarray.xcell_r12c9.qb)={vdd}
.ic v(xsram.xarray.xcell_r12c10.q)={vdd} v(xsram.xarray.xcell_r12c10.qb)=0
.ic v(xsram.xarray.xcell_r12c11.q)=0 v(xsram.xarray.xcell_r12c11.qb)={vdd}
.ic v(xsram.xarray.xcell_r12c12.q)={vdd} v(xsram.xarray.xcell_r12c12.qb)=0
.ic v(xsram.xarray.xcell_r12c13.q)=0 v(xsram.xarray.xcell_r12c13.qb)={vdd}
.ic v(xsram.xarray.xcell_r12c14.q)={vdd} v(xsram.xarray.xcell_r12c14.qb)=0
.ic v(xsram.xarray.xcell_r12c15.q)=0 v(xsram.xarray.xcell_r12c15.qb)={vdd}
.ic v(xsram.xarray.xcell_r13c0.q)=0 v(xsram.xarray.xcell_r13c0.qb)={vdd}
.ic v(xsram.xarray.xcell_r13c1.q)={vdd} v(xsram.xarray.xcell_r13c1.qb)=0
.ic v(xsram.xarray.xcell_r13c2.q)=0 v(xsram.xarray.xcell_r13c2.qb)={vdd}
.ic v(xsram.xarray.xcell_r13c3.q)={vdd} v(xsram.xarray.xcell_r13c3.qb)=0
.ic v(xsram.xarray.xcell_r13c4.q)=0 v(xsram.xarray.xcell_r13c4.qb)={vdd}
.ic v(xsram.xarray.xcell_r13c5.q)={vdd} v(xsram.xarray.xcell_r13c5.qb)=0
.ic v(xsram.xarray.xcell_r13c6.q)=0 v(xsram.xarray.xcell_r13c6.qb)={vdd}
.ic v(xsram.xarray.xcell_r13c7.q)={vdd} v(xsram.xarray.xcell_r13c7.qb)=0
.ic v(xsram.xarray.xcell_r13c8.q)=0 v(xsram.xarray.xcell_r13c8.qb)={vdd}
.ic v(xsram.xarray.xcell_r13c9.q)={vdd} v(xsram.xarray.xcell_r13c9.qb)=0
.ic v(xsram.xarray.xcell_r13c10.q)=0 v(xsram.xarray.xcell_r13c10.qb)={vdd}
.ic v(xsram.xarray.xcell_r13c11.q)={vdd} v(xsram.xarray.xcell_r13c11.qb)=0
.ic v(xsram.xarray.xcell_r13c12.q)=0 v(xsram.xarray.xcell_r13c12.qb)={vdd}
.ic v(xsram.xarray.xcell_r13c13.q)={vdd} v(xsram.xarray.xcell_r13c13.qb)=0
.ic v(xsram.xarray.xcell_r13c14.q)=0 v(xsram.xarray.xcell_r13c14.qb)={vdd}
.ic v(xsram.xarray.xcell_r13c15.q)={vdd} v(xsram.xarray.xcell_r13c15.qb)=0
.ic v(xsram.xarray.xcell_r14c0.q)={vdd} v(xsram.xarray.xcell_r14c0.qb)=0
.ic v(xsram.xarray.xcell_r14c1.q)=0 v(xsram.xarray.xcell_r14c1.qb)={vdd}
.ic v(xsram.xarray.xcell_r14c2.q)={vdd} v(xsram.xarray.xcell_r14c2.qb)=0
.ic v(xsram.xarray.xcell_r14c3.q)=0 v(xsram.xarray.xcell_r14c3.qb)={vdd}
.ic v(xsram.xarray.xcell_r14c4.q)={vdd} v(xsram.xarray.xcell_r14c4.qb)=0
.ic v(xsram.xarray.xcell_r14c5.q)=0 v(xsram.xarray.xcell_r14c5.qb)={vdd}
.ic v(xsram.xarray.xcell_r14c6.q)={vdd} v(xsram.xarray.xcell_r14c6.qb)=0
.ic v(xsram.xarray.xcell_r14c7.q)=0 v(xsram.xarray.xcell_r14c7.qb)={vdd}
.ic v(xsram.xarray.xcell_r14c8.q)={vdd} v(xsram.xarray.xcell_r14c8.qb)=0
.ic v(xsram.xarray.xcell_r14c9.q)=0 v(xsram.xarray.xcell_r14c9.qb)={vdd}
.ic v(xsram.xarray.xcell_r14c10.q)={vdd} v(xsram.xarray.xcell_r14c10.qb)=0
.ic v(xsram.xarray.xcell_r14c11.q)=0 v(xsram.xarray.xcell_r14c11.qb)={vdd}
.ic v(xsram.xarray.xcell_r14c12.q)={vdd} v(xsram.xarray.xcell_r14c12.qb)=0
.ic v(xsram.xarray.xcell_r14c13.q)=0 v(xsram.xarray.xcell_r14c13.qb)={vdd}
.ic v(xsram.xarray.xcell_r14c14.q)={vdd} v(xsram.xarray.xcell_r14c14.qb)=0
.ic v(xsram.xarray.xcell_r14c15.q)=0 v(xsram.xarray.xcell_r14c15.qb)={vdd}
.ic v(xsram.xarray.xcell_r15c0.q)=0 v(xsram.xarray.xcell_r15c0.qb)={vdd}
.ic v(xsram.xarray.xcell_r15c1.q)={vdd} v(xsram.xarray.xcell_r15c1.qb)=0
.ic v(xsram.xarray.xcell_r15c2.q)=0 v(xsram.xarray.xcell_r15c2.qb)={vdd}
.ic v(xsram.xarray.xcell_r15c3.q)={vdd} v(xsram.xarray.xcell_r15c3.qb)=0
.ic v(xsram.xarray.xcell_r15c4.q)=0 v(xsram.xarray.xcell_r15c4.qb)={vdd}
.ic v(xsram.xarray.xcell_r15c5.q)={vdd} v(xsram.xarray.xcell_r15c5.qb)=0
.ic v(xsram.xarray.xcell_r15c6.q)=0 v(xsram.xarray.xcell_r15c6.qb)={vdd}
.ic v(xsram.xarray.xcell_r15c7.q)={vdd} v(xsram.xarray.xcell_r15c7.qb)=0
.ic v(xsram.xarray.xcell_r15c8.q)=0 v(xsram.xarray.xcell_r15c8.qb)={vdd}
.ic v(xsram.xarray.xcell_r15c9.q)={vdd} v(xsram.xarray.xcell_r15c9.qb)=0
.ic v(xsram.xarray.xcell_r15c10.q)=0 v(xsram.xarray.xcell_r15c10.qb)={vdd}
.ic v(xsram.xarray.xcell_r15c11.q)={vdd} v(xsram.xarray.xcell_r15c11.qb)=0
.ic v(xsram.xarray.xcell_r15c12.q)=0 v(xsram.xarray.xcell_r15c12.qb)={vdd}
.ic v(xsram.xarray.xcell_r15c13.q)={vdd} v(xsram.xarray.xcell_r15c13.qb)=0
.ic v(xsram.xarray.xcell_r15c14.q)=0 v(xsram.xarray.xcell_r15c14.qb)={vdd}
.ic v(xsram.xarray.xcell_r15c15.q)={vdd} v(xsram.xarray.xcell_r15c15.qb)=0

* Output latches, holding the checkerboard of row 0
.ic v(q0)={vdd} v(xsram.xcolumn0.xsense.qb)=0
.ic v(q1)=0 v(xsram.xcolumn1.xsense.qb)={vdd}
.ic v(q2)={vdd} v(xsram.xcolumn2.xsense.qb)=0
.ic v(q3)=0 v(xsram.xcolumn3.xsense.qb)={vdd}
.ic v(q4)={vdd} v(xsram.xcolumn4.xsense.qb)=0
.ic v(q5)=0 v(xsram.xcolumn5.xsense.qb)={vdd}
.ic v(q6)={vdd} v(xsram.xcolumn6.xsense.qb)=0
.ic v(q7)=0 v(xsram.xcolumn7.xsense.qb)={vdd}
.ic v(q8)={vdd} v(xsram.xcolumn8.xsense.qb)=0
.ic v(q9)=0 v(xsram.xcolumn9.xsense.qb)={vdd}
.ic v(q10)={vdd} v(xsram.xcolumn10.xsense.qb)=0
.ic v(q11)=0 v(xsram.xcolumn11.xsense.qb)={vdd}
.ic v(q12)={vdd} v(xsram.xcolumn12.xsense.qb)=0
.ic v(q13)=0 v(xsram.xcolumn13.xsense.qb)={vdd}
.ic v(q14)={vdd} v(xsram.xcolumn14.xsense.qb)=0
.ic v(q15)=0 v(xsram.xcolumn15.xsense.qb)={vdd}

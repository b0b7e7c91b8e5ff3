* hold bench
* ------------------------------------------------------------------------------
* hold.sp    macro supply current while idle, clock stopped
* ------------------------------------------------------------------------------
* The sequencer's outputs sit at their idle values after reset: precharge on,
* every enable low, A_Q and D_Q at zero, and every complement line at 1.8 V.
* The cells start from a checkerboard by .ic and the current is averaged over
* the second microsecond of a transient, once the wells and the precharged
* bitlines have settled. hold_ua is the VDD rail alone. hold_digital_ua is the
* output buffers' rail, their own leakage and what the 1.8 V lines leak into
* the macro.

.include ../cells/sram16x16.sp
.include stim_hold.inc

VDD        VDD       0 {vdd}
VDIG       VDIG      0 1.8
VIDLE      IDLE      0 0
VIDLE_HIGH IDLE_HIGH 0 1.8
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Idle sequencer outputs, through its output buffers on VDIG
* ------------------------------------------------------------------------------

XO_A0      IDLE_HIGH 0 0 VDIG VDIG S_A0      sky130_fd_sc_hd__inv_1
XO_A1      IDLE_HIGH 0 0 VDIG VDIG S_A1      sky130_fd_sc_hd__inv_1
XO_A2      IDLE_HIGH 0 0 VDIG VDIG S_A2      sky130_fd_sc_hd__inv_1
XO_A3      IDLE_HIGH 0 0 VDIG VDIG S_A3      sky130_fd_sc_hd__inv_1
XO_D0      IDLE_HIGH 0 0 VDIG VDIG S_D0      sky130_fd_sc_hd__inv_1
XO_D1      IDLE_HIGH 0 0 VDIG VDIG S_D1      sky130_fd_sc_hd__inv_1
XO_D2      IDLE_HIGH 0 0 VDIG VDIG S_D2      sky130_fd_sc_hd__inv_1
XO_D3      IDLE_HIGH 0 0 VDIG VDIG S_D3      sky130_fd_sc_hd__inv_1
XO_D4      IDLE_HIGH 0 0 VDIG VDIG S_D4      sky130_fd_sc_hd__inv_1
XO_D5      IDLE_HIGH 0 0 VDIG VDIG S_D5      sky130_fd_sc_hd__inv_1
XO_D6      IDLE_HIGH 0 0 VDIG VDIG S_D6      sky130_fd_sc_hd__inv_1
XO_D7      IDLE_HIGH 0 0 VDIG VDIG S_D7      sky130_fd_sc_hd__inv_1
XO_D8      IDLE_HIGH 0 0 VDIG VDIG S_D8      sky130_fd_sc_hd__inv_1
XO_D9      IDLE_HIGH 0 0 VDIG VDIG S_D9      sky130_fd_sc_hd__inv_1
XO_D10     IDLE_HIGH 0 0 VDIG VDIG S_D10     sky130_fd_sc_hd__inv_1
XO_D11     IDLE_HIGH 0 0 VDIG VDIG S_D11     sky130_fd_sc_hd__inv_1
XO_D12     IDLE_HIGH 0 0 VDIG VDIG S_D12     sky130_fd_sc_hd__inv_1
XO_D13     IDLE_HIGH 0 0 VDIG VDIG S_D13     sky130_fd_sc_hd__inv_1
XO_D14     IDLE_HIGH 0 0 VDIG VDIG S_D14     sky130_fd_sc_hd__inv_1
XO_D15     IDLE_HIGH 0 0 VDIG VDIG S_D15     sky130_fd_sc_hd__inv_1
XO_PRE_B   IDLE_HIGH 0 0 VDIG VDIG S_PRE_B   sky130_fd_sc_hd__inv_1
XO_WLEN    IDLE_HIGH 0 0 VDIG VDIG S_WLEN    sky130_fd_sc_hd__inv_1
XO_WWLEN   IDLE_HIGH 0 0 VDIG VDIG S_WWLEN   sky130_fd_sc_hd__inv_1
XO_WDEN    IDLE_HIGH 0 0 VDIG VDIG S_WDEN    sky130_fd_sc_hd__inv_1
XO_SAE     IDLE_HIGH 0 0 VDIG VDIG S_SAE     sky130_fd_sc_hd__inv_1

* complements
XO_AB0     IDLE      0 0 VDIG VDIG S_AB0     sky130_fd_sc_hd__inv_1
XO_AB1     IDLE      0 0 VDIG VDIG S_AB1     sky130_fd_sc_hd__inv_1
XO_AB2     IDLE      0 0 VDIG VDIG S_AB2     sky130_fd_sc_hd__inv_1
XO_AB3     IDLE      0 0 VDIG VDIG S_AB3     sky130_fd_sc_hd__inv_1
XO_DB0     IDLE      0 0 VDIG VDIG S_DB0     sky130_fd_sc_hd__inv_1
XO_DB1     IDLE      0 0 VDIG VDIG S_DB1     sky130_fd_sc_hd__inv_1
XO_DB2     IDLE      0 0 VDIG VDIG S_DB2     sky130_fd_sc_hd__inv_1
XO_DB3     IDLE      0 0 VDIG VDIG S_DB3     sky130_fd_sc_hd__inv_1
XO_DB4     IDLE      0 0 VDIG VDIG S_DB4     sky130_fd_sc_hd__inv_1
XO_DB5     IDLE      0 0 VDIG VDIG S_DB5     sky130_fd_sc_hd__inv_1
XO_DB6     IDLE      0 0 VDIG VDIG S_DB6     sky130_fd_sc_hd__inv_1
XO_DB7     IDLE      0 0 VDIG VDIG S_DB7     sky130_fd_sc_hd__inv_1
XO_DB8     IDLE      0 0 VDIG VDIG S_DB8     sky130_fd_sc_hd__inv_1
XO_DB9     IDLE      0 0 VDIG VDIG S_DB9     sky130_fd_sc_hd__inv_1
XO_DB10    IDLE      0 0 VDIG VDIG S_DB10    sky130_fd_sc_hd__inv_1
XO_DB11    IDLE      0 0 VDIG VDIG S_DB11    sky130_fd_sc_hd__inv_1
XO_DB12    IDLE      0 0 VDIG VDIG S_DB12    sky130_fd_sc_hd__inv_1
XO_DB13    IDLE      0 0 VDIG VDIG S_DB13    sky130_fd_sc_hd__inv_1
XO_DB14    IDLE      0 0 VDIG VDIG S_DB14    sky130_fd_sc_hd__inv_1
XO_DB15    IDLE      0 0 VDIG VDIG S_DB15    sky130_fd_sc_hd__inv_1
XO_PRE     IDLE      0 0 VDIG VDIG S_PRE     sky130_fd_sc_hd__inv_1
XO_WLENB   IDLE      0 0 VDIG VDIG S_WLENB   sky130_fd_sc_hd__inv_1
XO_WWLENB  IDLE      0 0 VDIG VDIG S_WWLENB  sky130_fd_sc_hd__inv_1
XO_WDENB   IDLE      0 0 VDIG VDIG S_WDENB   sky130_fd_sc_hd__inv_1
XO_SAEB    IDLE      0 0 VDIG VDIG S_SAEB    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

XSRAM
+ S_A0 S_A1 S_A2 S_A3 S_AB0 S_AB1 S_AB2 S_AB3
+ S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15
+ S_DB0 S_DB1 S_DB2 S_DB3 S_DB4 S_DB5 S_DB6 S_DB7 S_DB8 S_DB9 S_DB10 S_DB11 S_DB12 S_DB13 S_DB14 S_DB15
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD 0
+ sram16x16

.save i(vdd) i(vdig) v(xsram.xarray.xcell_r0c0.q) v(xsram.xarray.xcell_r0c1.q)
+ v(xsram.xarray.xcell_r15c0.q) v(xsram.xarray.xcell_r15c15.q)

.control
tran 1n 2u 0 50n
meas tran supply_avg avg i(vdd) from=1u to=2u
meas tran digital_avg avg i(vdig) from=1u to=2u
let hold_ua = -supply_avg * 1e6
let hold_digital_ua = -digital_avg * 1e6
print hold_ua
print hold_digital_ua

* The checkerboard must still be there at the end.
meas tran r0c0  find v(xsram.xarray.xcell_r0c0.q)   at=2u
meas tran r0c1  find v(xsram.xarray.xcell_r0c1.q)   at=2u
meas tran r15c0 find v(xsram.xarray.xcell_r15c0.q)  at=2u
meas tran r15c15 find v(xsram.xarray.xcell_r15c15.q) at=2u
let held = (r0c0 gt supply/2) + (r0c1 lt supply/2) + (r15c0 lt supply/2) + (r15c15 gt supply/2)
let hold_cells_lost = 4 - held
print hold_cells_lost
rusage totaltime
quit
.endc

.end

* hold bench
* ------------------------------------------------------------------------------
* hold.sp    macro supply current while idle, clock stopped
* ------------------------------------------------------------------------------
* The sequencer's outputs sit at their idle values after reset: precharge on,
* every enable low, A_Q and D_Q at zero, and every complement line at 1.8 V. The cells start from a checkerboard
* by .ic and the current is averaged over the second microsecond of a
* transient, once the wells and the precharged bitlines have settled.

.include ../cells/sram16x16.sp
.include stim_hold.inc

VDD  VDD  0 {vdd}
VIDLE      IDLE      0 0
VIDLE_HIGH IDLE_HIGH 0 1.8
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Idle sequencer outputs, through the sequencer's 1 kohm drivers
* ------------------------------------------------------------------------------

RA0    IDLE S_A0    1k
RA1    IDLE S_A1    1k
RA2    IDLE S_A2    1k
RA3    IDLE S_A3    1k
RD0    IDLE S_D0    1k
RD1    IDLE S_D1    1k
RD2    IDLE S_D2    1k
RD3    IDLE S_D3    1k
RD4    IDLE S_D4    1k
RD5    IDLE S_D5    1k
RD6    IDLE S_D6    1k
RD7    IDLE S_D7    1k
RD8    IDLE S_D8    1k
RD9    IDLE S_D9    1k
RD10   IDLE S_D10   1k
RD11   IDLE S_D11   1k
RD12   IDLE S_D12   1k
RD13   IDLE S_D13   1k
RD14   IDLE S_D14   1k
RD15   IDLE S_D15   1k
RPRE_B IDLE S_PRE_B 1k
RWLEN  IDLE S_WLEN  1k
RWWLEN IDLE S_WWLEN 1k
RWDEN  IDLE S_WDEN  1k
RSAE   IDLE S_SAE   1k

* complements
RAB0      IDLE_HIGH S_AB0     1k
RAB1      IDLE_HIGH S_AB1     1k
RAB2      IDLE_HIGH S_AB2     1k
RAB3      IDLE_HIGH S_AB3     1k
RDB0      IDLE_HIGH S_DB0     1k
RDB1      IDLE_HIGH S_DB1     1k
RDB2      IDLE_HIGH S_DB2     1k
RDB3      IDLE_HIGH S_DB3     1k
RDB4      IDLE_HIGH S_DB4     1k
RDB5      IDLE_HIGH S_DB5     1k
RDB6      IDLE_HIGH S_DB6     1k
RDB7      IDLE_HIGH S_DB7     1k
RDB8      IDLE_HIGH S_DB8     1k
RDB9      IDLE_HIGH S_DB9     1k
RDB10     IDLE_HIGH S_DB10    1k
RDB11     IDLE_HIGH S_DB11    1k
RDB12     IDLE_HIGH S_DB12    1k
RDB13     IDLE_HIGH S_DB13    1k
RDB14     IDLE_HIGH S_DB14    1k
RDB15     IDLE_HIGH S_DB15    1k
RPRE      IDLE_HIGH S_PRE     1k
RWLENB    IDLE_HIGH S_WLENB   1k
RWWLENB   IDLE_HIGH S_WWLENB  1k
RWDENB    IDLE_HIGH S_WDENB   1k
RSAEB     IDLE_HIGH S_SAEB    1k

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

.save i(vdd) v(xsram.xarray.xcell_r0c0.q) v(xsram.xarray.xcell_r0c1.q)
+ v(xsram.xarray.xcell_r15c0.q) v(xsram.xarray.xcell_r15c15.q)

.control
tran 1n 2u 0 50n
meas tran supply_avg avg i(vdd) from=1u to=2u
let hold_ua = -supply_avg * 1e6
print hold_ua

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

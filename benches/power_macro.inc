* ------------------------------------------------------------------------------
* power_macro.inc    sequencer, macro and supply averages of the power benches
* ------------------------------------------------------------------------------
* The deck gives the access pattern, the loads on Q and the csparams
* power_tmax, power_skip (from the first capture to the window) and
* power_span (the window).

* ------------------------------------------------------------------------------
* Sequencer and macro
* ------------------------------------------------------------------------------

XSEQ CLK RST_N CS WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ S_A3 S_A2 S_A1 S_A0 S_AB3 S_AB2 S_AB1 S_AB0
+ S_D15 S_D14 S_D13 S_D12 S_D11 S_D10 S_D9 S_D8 S_D7 S_D6 S_D5 S_D4 S_D3 S_D2 S_D1 S_D0
+ S_DB15 S_DB14 S_DB13 S_DB12 S_DB11 S_DB10 S_DB9 S_DB8 S_DB7 S_DB6 S_DB5 S_DB4 S_DB3 S_DB2 S_DB1 S_DB0
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB 0
+ seq_harness

XSRAM
+ S_A0 S_A1 S_A2 S_A3 S_AB0 S_AB1 S_AB2 S_AB3
+ S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15
+ S_DB0 S_DB1 S_DB2 S_DB3 S_DB4 S_DB5 S_DB6 S_DB7 S_DB8 S_DB9 S_DB10 S_DB11 S_DB12 S_DB13 S_DB14 S_DB15
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD 0
+ sram16x16

.save i(vdd) i(v.xseq.vdig_address) i(v.xseq.vdig_data) i(v.xseq.vdig_control)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
* The sequencer's output buffers count against the macro, so power_uw
* bounds what the 1.8 V lines deliver into it.
tran 0.1n $&stim_stop 0 $&power_tmax
let t_from = stim_first + power_skip
let t_to   = t_from + power_span
meas tran supply_avg  avg i(vdd)          from=$&t_from to=$&t_to
meas tran address_avg avg i(v.xseq.vdig_address) from=$&t_from to=$&t_to
meas tran data_avg    avg i(v.xseq.vdig_data)    from=$&t_from to=$&t_to
meas tran control_avg avg i(v.xseq.vdig_control) from=$&t_from to=$&t_to
let power_vdd_uw     = -supply_avg * supply * 1e6
let power_address_uw = -address_avg * 1.8 * 1e6
let power_data_uw    = -data_avg * 1.8 * 1e6
let power_control_uw = -control_avg * 1.8 * 1e6
let power_digital_uw = power_address_uw + power_data_uw + power_control_uw
let power_uw         = power_vdd_uw + power_digital_uw
print power_uw
print power_vdd_uw
print power_digital_uw
print power_address_uw
print power_data_uw
print power_control_uw
wrdata readback.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage totaltime
quit
.endc

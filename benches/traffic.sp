* traffic bench
* ------------------------------------------------------------------------------
* traffic.sp    macro power with a new row at every access
* ------------------------------------------------------------------------------

.include ../cells/sram16x16.sp
.include seq_harness.inc
.include stim_traffic.inc

VDD VDD 0 {vdd}
.csparam supply={vdd}

* Output loads, one gate and its wire each. The gates' own supply is not
* counted.
VQLOAD QLOAD 0 {vdd}
CQ0 Q0 0 5f
XQL0 Q0 0 0 QLOAD QLOAD QL0 sky130_fd_sc_hd__inv_1
CQ1 Q1 0 5f
XQL1 Q1 0 0 QLOAD QLOAD QL1 sky130_fd_sc_hd__inv_1
CQ2 Q2 0 5f
XQL2 Q2 0 0 QLOAD QLOAD QL2 sky130_fd_sc_hd__inv_1
CQ3 Q3 0 5f
XQL3 Q3 0 0 QLOAD QLOAD QL3 sky130_fd_sc_hd__inv_1
CQ4 Q4 0 5f
XQL4 Q4 0 0 QLOAD QLOAD QL4 sky130_fd_sc_hd__inv_1
CQ5 Q5 0 5f
XQL5 Q5 0 0 QLOAD QLOAD QL5 sky130_fd_sc_hd__inv_1
CQ6 Q6 0 5f
XQL6 Q6 0 0 QLOAD QLOAD QL6 sky130_fd_sc_hd__inv_1
CQ7 Q7 0 5f
XQL7 Q7 0 0 QLOAD QLOAD QL7 sky130_fd_sc_hd__inv_1
CQ8 Q8 0 5f
XQL8 Q8 0 0 QLOAD QLOAD QL8 sky130_fd_sc_hd__inv_1
CQ9 Q9 0 5f
XQL9 Q9 0 0 QLOAD QLOAD QL9 sky130_fd_sc_hd__inv_1
CQ10 Q10 0 5f
XQL10 Q10 0 0 QLOAD QLOAD QL10 sky130_fd_sc_hd__inv_1
CQ11 Q11 0 5f
XQL11 Q11 0 0 QLOAD QLOAD QL11 sky130_fd_sc_hd__inv_1
CQ12 Q12 0 5f
XQL12 Q12 0 0 QLOAD QLOAD QL12 sky130_fd_sc_hd__inv_1
CQ13 Q13 0 5f
XQL13 Q13 0 0 QLOAD QLOAD QL13 sky130_fd_sc_hd__inv_1
CQ14 Q14 0 5f
XQL14 Q14 0 0 QLOAD QLOAD QL14 sky130_fd_sc_hd__inv_1
CQ15 Q15 0 5f
XQL15 Q15 0 0 QLOAD QLOAD QL15 sky130_fd_sc_hd__inv_1

* Average over 32 accesses from the first write, with a step of at most
* 1 ns.
.csparam power_tmax=1n
.csparam power_skip=0
.csparam power_span=6400n

.include power_macro.inc

.end

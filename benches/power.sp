* power bench
* ------------------------------------------------------------------------------
* power.sp    macro power with alternating writes and reads
* ------------------------------------------------------------------------------

.include ../cells/sram16x16.sp
.include seq_harness.inc
.include stim_power.inc

VDD VDD 0 {vdd}
.csparam supply={vdd}

* output loads, one gate and its wire each
CQ0 Q0 0 5f
CQ1 Q1 0 5f
CQ2 Q2 0 5f
CQ3 Q3 0 5f
CQ4 Q4 0 5f
CQ5 Q5 0 5f
CQ6 Q6 0 5f
CQ7 Q7 0 5f
CQ8 Q8 0 5f
CQ9 Q9 0 5f
CQ10 Q10 0 5f
CQ11 Q11 0 5f
CQ12 Q12 0 5f
CQ13 Q13 0 5f
CQ14 Q14 0 5f
CQ15 Q15 0 5f

* Average over six accesses (three writes, three reads) from the second
* capture on, so the first access's start from .ic is left out.
.csparam power_tmax=2.5n
.csparam power_skip=200n
.csparam power_span=1200n

.include power_macro.inc

.end

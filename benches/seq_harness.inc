* ------------------------------------------------------------------------------
* seq_harness.inc    access sequencer in d_cosim with its bridges
* ------------------------------------------------------------------------------
* Needs `make seq` (build/seq.vvp). Ports on the left are the bench's sources
* on the 1.8 V digital rail, ports on the right the sequencer's outputs into
* ctrl_buffers.

.subckt seq_harness CLK RST_N CS WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ S_A3 S_A2 S_A1 S_A0
+ S_D15 S_D14 S_D13 S_D12 S_D11 S_D10 S_D9 S_D8 S_D7 S_D6 S_D5 S_D4 S_D3 S_D2 S_D1 S_D0
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE VSS

* ------------------------------------------------------------------------------
* Source impedance of the bench's drivers
* ------------------------------------------------------------------------------
* 1 kohm into the 5 fF of a flop input, as a standard-cell buffer would drive.

RCLK   CLK   I_CLK   1k
RRST   RST_N I_RST_N 1k
RCS    CS    I_CS    1k
RWE    WE    I_WE    1k
RA3    A3    I_A3    1k
RA2    A2    I_A2    1k
RA1    A1    I_A1    1k
RA0    A0    I_A0    1k
RD15   D15   I_D15   1k
RD14   D14   I_D14   1k
RD13   D13   I_D13   1k
RD12   D12   I_D12   1k
RD11   D11   I_D11   1k
RD10   D10   I_D10   1k
RD9    D9    I_D9    1k
RD8    D8    I_D8    1k
RD7    D7    I_D7    1k
RD6    D6    I_D6    1k
RD5    D5    I_D5    1k
RD4    D4    I_D4    1k
RD3    D3    I_D3    1k
RD2    D2    I_D2    1k
RD1    D1    I_D1    1k
RD0    D0    I_D0    1k
CCLK   I_CLK   VSS 5f
CRST   I_RST_N VSS 5f
CCS    I_CS    VSS 5f
CWE    I_WE    VSS 5f
CA3    I_A3    VSS 5f
CA2    I_A2    VSS 5f
CA1    I_A1    VSS 5f
CA0    I_A0    VSS 5f
CD15   I_D15   VSS 5f
CD14   I_D14   VSS 5f
CD13   I_D13   VSS 5f
CD12   I_D12   VSS 5f
CD11   I_D11   VSS 5f
CD10   I_D10   VSS 5f
CD9    I_D9    VSS 5f
CD8    I_D8    VSS 5f
CD7    I_D7    VSS 5f
CD6    I_D6    VSS 5f
CD5    I_D5    VSS 5f
CD4    I_D4    VSS 5f
CD3    I_D3    VSS 5f
CD2    I_D2    VSS 5f
CD1    I_D1    VSS 5f
CD0    I_D0    VSS 5f

* ------------------------------------------------------------------------------
* Bridges and sequencer
* ------------------------------------------------------------------------------
* The input bridges have one threshold at half the rail. A band between
* in_low and in_high gives an unknown during each edge, and Icarus counts both
* 0 to x and x to 1 as rising edges, so every clock edge came twice.
* The clock-to-output delay of 0.35 ns and the 0.2 ns edges are those of a
* flop and buffer of the kit's standard cells at 1.8 V, set here because the
* bridges default to 1 ns.

AIN [I_CLK I_RST_N I_CS I_WE I_A3 I_A2 I_A1 I_A0
+    I_D15 I_D14 I_D13 I_D12 I_D11 I_D10 I_D9 I_D8 I_D7 I_D6 I_D5 I_D4 I_D3 I_D2 I_D1 I_D0]
+   [G_CLK G_RST_N G_CS G_WE G_A3 G_A2 G_A1 G_A0
+    G_D15 G_D14 G_D13 G_D12 G_D11 G_D10 G_D9 G_D8 G_D7 G_D6 G_D5 G_D4 G_D3 G_D2 G_D1 G_D0]
+   seq_harness_in
.model seq_harness_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p

ASEQ [G_CLK G_RST_N G_CS G_WE G_A3 G_A2 G_A1 G_A0
+     G_D15 G_D14 G_D13 G_D12 G_D11 G_D10 G_D9 G_D8 G_D7 G_D6 G_D5 G_D4 G_D3 G_D2 G_D1 G_D0]
+    [Q_A3 Q_A2 Q_A1 Q_A0
+     Q_D15 Q_D14 Q_D13 Q_D12 Q_D11 Q_D10 Q_D9 Q_D8 Q_D7 Q_D6 Q_D5 Q_D4 Q_D3 Q_D2 Q_D1 Q_D0
+     Q_PRE_B Q_WLEN Q_WWLEN Q_WDEN Q_SAE]
+    seq_harness_logic
.model seq_harness_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=0.35n

AOUT [Q_A3 Q_A2 Q_A1 Q_A0
+     Q_D15 Q_D14 Q_D13 Q_D12 Q_D11 Q_D10 Q_D9 Q_D8 Q_D7 Q_D6 Q_D5 Q_D4 Q_D3 Q_D2 Q_D1 Q_D0
+     Q_PRE_B Q_WLEN Q_WWLEN Q_WDEN Q_SAE]
+    [O_A3 O_A2 O_A1 O_A0
+     O_D15 O_D14 O_D13 O_D12 O_D11 O_D10 O_D9 O_D8 O_D7 O_D6 O_D5 O_D4 O_D3 O_D2 O_D1 O_D0
+     O_PRE_B O_WLEN O_WWLEN O_WDEN O_SAE]
+    seq_harness_out
.model seq_harness_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.2n t_fall=0.2n

* ------------------------------------------------------------------------------
* Output impedance of the sequencer's drivers
* ------------------------------------------------------------------------------

RO_A3    O_A3    S_A3    1k
RO_A2    O_A2    S_A2    1k
RO_A1    O_A1    S_A1    1k
RO_A0    O_A0    S_A0    1k
RO_D15   O_D15   S_D15   1k
RO_D14   O_D14   S_D14   1k
RO_D13   O_D13   S_D13   1k
RO_D12   O_D12   S_D12   1k
RO_D11   O_D11   S_D11   1k
RO_D10   O_D10   S_D10   1k
RO_D9    O_D9    S_D9    1k
RO_D8    O_D8    S_D8    1k
RO_D7    O_D7    S_D7    1k
RO_D6    O_D6    S_D6    1k
RO_D5    O_D5    S_D5    1k
RO_D4    O_D4    S_D4    1k
RO_D3    O_D3    S_D3    1k
RO_D2    O_D2    S_D2    1k
RO_D1    O_D1    S_D1    1k
RO_D0    O_D0    S_D0    1k
RO_PRE_B O_PRE_B S_PRE_B 1k
RO_WLEN  O_WLEN  S_WLEN  1k
RO_WWLEN O_WWLEN S_WWLEN 1k
RO_WDEN  O_WDEN  S_WDEN  1k
RO_SAE   O_SAE   S_SAE   1k

.ends seq_harness

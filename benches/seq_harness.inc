* ------------------------------------------------------------------------------
* seq_harness.inc    access sequencer in d_cosim with its bridges
* ------------------------------------------------------------------------------
* Needs `make seq` (build/seq.vvp). Ports on the left are the bench's sources
* on the 1.8 V digital rail, ports on the right the sequencer's outputs, each
* with its complement (AB, DB, PRE for PRE_B, the rest with a B suffix), into
* ctrl_buffers and the decoder.

.subckt seq_harness CLK RST_N CS WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ S_A3 S_A2 S_A1 S_A0 S_AB3 S_AB2 S_AB1 S_AB0
+ S_D15 S_D14 S_D13 S_D12 S_D11 S_D10 S_D9 S_D8 S_D7 S_D6 S_D5 S_D4 S_D3 S_D2 S_D1 S_D0
+ S_DB15 S_DB14 S_DB13 S_DB12 S_DB11 S_DB10 S_DB9 S_DB8 S_DB7 S_DB6 S_DB5 S_DB4 S_DB3 S_DB2 S_DB1 S_DB0
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB VSS

* ------------------------------------------------------------------------------
* Source impedance of the bench's drivers
* ------------------------------------------------------------------------------
* 1 kohm, as a standard-cell buffer would drive. The flop's few fF of input
* are left out, because that 5 ps pole forced small steps at every clock
* edge (2537 against 1821 time points in a four-access run).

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

* ------------------------------------------------------------------------------
* Bridges and sequencer
* ------------------------------------------------------------------------------
* The input bridges have one threshold at half the rail. A band between
* in_low and in_high gives an unknown during each edge, and Icarus counts both
* 0 to x and x to 1 as rising edges, so every clock edge came twice.
* The clock-to-output delay of 0.35 ns and the 0.2 ns edges are those of a
* flop of the kit's standard cells at 1.8 V, set here because the bridges
* default to 1 ns. The output buffers below add their own delay.

AIN [I_CLK I_RST_N I_CS I_WE I_A3 I_A2 I_A1 I_A0
+    I_D15 I_D14 I_D13 I_D12 I_D11 I_D10 I_D9 I_D8 I_D7 I_D6 I_D5 I_D4 I_D3 I_D2 I_D1 I_D0]
+   [G_CLK G_RST_N G_CS G_WE G_A3 G_A2 G_A1 G_A0
+    G_D15 G_D14 G_D13 G_D12 G_D11 G_D10 G_D9 G_D8 G_D7 G_D6 G_D5 G_D4 G_D3 G_D2 G_D1 G_D0]
+   seq_harness_in
.model seq_harness_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p

ASEQ [G_CLK G_RST_N G_CS G_WE G_A3 G_A2 G_A1 G_A0
+     G_D15 G_D14 G_D13 G_D12 G_D11 G_D10 G_D9 G_D8 G_D7 G_D6 G_D5 G_D4 G_D3 G_D2 G_D1 G_D0]
+    [Q_A3 Q_A2 Q_A1 Q_A0 Q_D15 Q_D14 Q_D13 Q_D12 Q_D11 Q_D10 Q_D9 Q_D8 Q_D7
+     Q_D6 Q_D5 Q_D4 Q_D3 Q_D2 Q_D1 Q_D0 Q_PRE_B Q_WLEN Q_WWLEN Q_WDEN Q_SAE]
+    seq_harness_logic
.model seq_harness_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=0.35n

* Complement outputs
* The inverters stand for the output cells that give each line its
* complement. d_cosim under Icarus stalls at the first output change once
* the output vector is wider than 32 bits, so the complements cannot come
* out of the sequencer module itself.
AINV_AB3     Q_A3      Q_AB3      seq_harness_not
AINV_AB2     Q_A2      Q_AB2      seq_harness_not
AINV_AB1     Q_A1      Q_AB1      seq_harness_not
AINV_AB0     Q_A0      Q_AB0      seq_harness_not
AINV_DB15    Q_D15     Q_DB15     seq_harness_not
AINV_DB14    Q_D14     Q_DB14     seq_harness_not
AINV_DB13    Q_D13     Q_DB13     seq_harness_not
AINV_DB12    Q_D12     Q_DB12     seq_harness_not
AINV_DB11    Q_D11     Q_DB11     seq_harness_not
AINV_DB10    Q_D10     Q_DB10     seq_harness_not
AINV_DB9     Q_D9      Q_DB9      seq_harness_not
AINV_DB8     Q_D8      Q_DB8      seq_harness_not
AINV_DB7     Q_D7      Q_DB7      seq_harness_not
AINV_DB6     Q_D6      Q_DB6      seq_harness_not
AINV_DB5     Q_D5      Q_DB5      seq_harness_not
AINV_DB4     Q_D4      Q_DB4      seq_harness_not
AINV_DB3     Q_D3      Q_DB3      seq_harness_not
AINV_DB2     Q_D2      Q_DB2      seq_harness_not
AINV_DB1     Q_D1      Q_DB1      seq_harness_not
AINV_DB0     Q_D0      Q_DB0      seq_harness_not
AINV_PRE     Q_PRE_B   Q_PRE      seq_harness_not
AINV_WLENB   Q_WLEN    Q_WLENB    seq_harness_not
AINV_WWLENB  Q_WWLEN   Q_WWLENB   seq_harness_not
AINV_WDENB   Q_WDEN    Q_WDENB    seq_harness_not
AINV_SAEB    Q_SAE     Q_SAEB     seq_harness_not
.model seq_harness_not d_inverter rise_delay=50p fall_delay=50p

AOUT [Q_A3 Q_A2 Q_A1 Q_A0 Q_D15 Q_D14 Q_D13 Q_D12 Q_D11 Q_D10 Q_D9 Q_D8 Q_D7
+     Q_D6 Q_D5 Q_D4 Q_D3 Q_D2 Q_D1 Q_D0 Q_PRE_B Q_WLEN Q_WWLEN Q_WDEN Q_SAE
+     Q_AB3 Q_AB2 Q_AB1 Q_AB0 Q_DB15 Q_DB14 Q_DB13 Q_DB12 Q_DB11 Q_DB10 Q_DB9
+     Q_DB8 Q_DB7 Q_DB6 Q_DB5 Q_DB4 Q_DB3 Q_DB2 Q_DB1 Q_DB0 Q_PRE Q_WLENB
+     Q_WWLENB Q_WDENB Q_SAEB]
+    [O_A3 O_A2 O_A1 O_A0 O_D15 O_D14 O_D13 O_D12 O_D11 O_D10 O_D9 O_D8 O_D7
+     O_D6 O_D5 O_D4 O_D3 O_D2 O_D1 O_D0 O_PRE_B O_WLEN O_WWLEN O_WDEN O_SAE
+     O_AB3 O_AB2 O_AB1 O_AB0 O_DB15 O_DB14 O_DB13 O_DB12 O_DB11 O_DB10 O_DB9
+     O_DB8 O_DB7 O_DB6 O_DB5 O_DB4 O_DB3 O_DB2 O_DB1 O_DB0 O_PRE O_WLENB
+     O_WWLENB O_WDENB O_SAEB]
+    seq_harness_out
.model seq_harness_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.2n t_fall=0.2n

* ------------------------------------------------------------------------------
* Output buffers on their own 1.8 V rail
* ------------------------------------------------------------------------------
* The sequencer's output cells are the kit's inv_1 at transistor level, fed
* from their own 1.8 V sources so that a bench can count what the 1.8 V
* lines take, split into address, data and control lines. Each line is the
* inverse of its complement's bridge, so one stage drives it. With buf_1 the
* 1.8 V rail drew 2.42 uW at tt in the power bench, and inv_1 with the
* half-size data level-down of ctrl_buffers brought it to 1.64 uW.

VDIG_ADDRESS VDIG_ADDRESS VSS 1.8
VDIG_DATA    VDIG_DATA    VSS 1.8
VDIG_CONTROL VDIG_CONTROL VSS 1.8

XO_A3       O_AB3       VSS VSS VDIG_ADDRESS VDIG_ADDRESS S_A3        sky130_fd_sc_hd__inv_1
XO_A2       O_AB2       VSS VSS VDIG_ADDRESS VDIG_ADDRESS S_A2        sky130_fd_sc_hd__inv_1
XO_A1       O_AB1       VSS VSS VDIG_ADDRESS VDIG_ADDRESS S_A1        sky130_fd_sc_hd__inv_1
XO_A0       O_AB0       VSS VSS VDIG_ADDRESS VDIG_ADDRESS S_A0        sky130_fd_sc_hd__inv_1
XO_AB3      O_A3        VSS VSS VDIG_ADDRESS VDIG_ADDRESS S_AB3       sky130_fd_sc_hd__inv_1
XO_AB2      O_A2        VSS VSS VDIG_ADDRESS VDIG_ADDRESS S_AB2       sky130_fd_sc_hd__inv_1
XO_AB1      O_A1        VSS VSS VDIG_ADDRESS VDIG_ADDRESS S_AB1       sky130_fd_sc_hd__inv_1
XO_AB0      O_A0        VSS VSS VDIG_ADDRESS VDIG_ADDRESS S_AB0       sky130_fd_sc_hd__inv_1
XO_D15      O_DB15      VSS VSS VDIG_DATA VDIG_DATA S_D15       sky130_fd_sc_hd__inv_1
XO_D14      O_DB14      VSS VSS VDIG_DATA VDIG_DATA S_D14       sky130_fd_sc_hd__inv_1
XO_D13      O_DB13      VSS VSS VDIG_DATA VDIG_DATA S_D13       sky130_fd_sc_hd__inv_1
XO_D12      O_DB12      VSS VSS VDIG_DATA VDIG_DATA S_D12       sky130_fd_sc_hd__inv_1
XO_D11      O_DB11      VSS VSS VDIG_DATA VDIG_DATA S_D11       sky130_fd_sc_hd__inv_1
XO_D10      O_DB10      VSS VSS VDIG_DATA VDIG_DATA S_D10       sky130_fd_sc_hd__inv_1
XO_D9       O_DB9       VSS VSS VDIG_DATA VDIG_DATA S_D9        sky130_fd_sc_hd__inv_1
XO_D8       O_DB8       VSS VSS VDIG_DATA VDIG_DATA S_D8        sky130_fd_sc_hd__inv_1
XO_D7       O_DB7       VSS VSS VDIG_DATA VDIG_DATA S_D7        sky130_fd_sc_hd__inv_1
XO_D6       O_DB6       VSS VSS VDIG_DATA VDIG_DATA S_D6        sky130_fd_sc_hd__inv_1
XO_D5       O_DB5       VSS VSS VDIG_DATA VDIG_DATA S_D5        sky130_fd_sc_hd__inv_1
XO_D4       O_DB4       VSS VSS VDIG_DATA VDIG_DATA S_D4        sky130_fd_sc_hd__inv_1
XO_D3       O_DB3       VSS VSS VDIG_DATA VDIG_DATA S_D3        sky130_fd_sc_hd__inv_1
XO_D2       O_DB2       VSS VSS VDIG_DATA VDIG_DATA S_D2        sky130_fd_sc_hd__inv_1
XO_D1       O_DB1       VSS VSS VDIG_DATA VDIG_DATA S_D1        sky130_fd_sc_hd__inv_1
XO_D0       O_DB0       VSS VSS VDIG_DATA VDIG_DATA S_D0        sky130_fd_sc_hd__inv_1
XO_DB15     O_D15       VSS VSS VDIG_DATA VDIG_DATA S_DB15      sky130_fd_sc_hd__inv_1
XO_DB14     O_D14       VSS VSS VDIG_DATA VDIG_DATA S_DB14      sky130_fd_sc_hd__inv_1
XO_DB13     O_D13       VSS VSS VDIG_DATA VDIG_DATA S_DB13      sky130_fd_sc_hd__inv_1
XO_DB12     O_D12       VSS VSS VDIG_DATA VDIG_DATA S_DB12      sky130_fd_sc_hd__inv_1
XO_DB11     O_D11       VSS VSS VDIG_DATA VDIG_DATA S_DB11      sky130_fd_sc_hd__inv_1
XO_DB10     O_D10       VSS VSS VDIG_DATA VDIG_DATA S_DB10      sky130_fd_sc_hd__inv_1
XO_DB9      O_D9        VSS VSS VDIG_DATA VDIG_DATA S_DB9       sky130_fd_sc_hd__inv_1
XO_DB8      O_D8        VSS VSS VDIG_DATA VDIG_DATA S_DB8       sky130_fd_sc_hd__inv_1
XO_DB7      O_D7        VSS VSS VDIG_DATA VDIG_DATA S_DB7       sky130_fd_sc_hd__inv_1
XO_DB6      O_D6        VSS VSS VDIG_DATA VDIG_DATA S_DB6       sky130_fd_sc_hd__inv_1
XO_DB5      O_D5        VSS VSS VDIG_DATA VDIG_DATA S_DB5       sky130_fd_sc_hd__inv_1
XO_DB4      O_D4        VSS VSS VDIG_DATA VDIG_DATA S_DB4       sky130_fd_sc_hd__inv_1
XO_DB3      O_D3        VSS VSS VDIG_DATA VDIG_DATA S_DB3       sky130_fd_sc_hd__inv_1
XO_DB2      O_D2        VSS VSS VDIG_DATA VDIG_DATA S_DB2       sky130_fd_sc_hd__inv_1
XO_DB1      O_D1        VSS VSS VDIG_DATA VDIG_DATA S_DB1       sky130_fd_sc_hd__inv_1
XO_DB0      O_D0        VSS VSS VDIG_DATA VDIG_DATA S_DB0       sky130_fd_sc_hd__inv_1
XO_PRE_B    O_PRE       VSS VSS VDIG_CONTROL VDIG_CONTROL S_PRE_B     sky130_fd_sc_hd__inv_1
XO_WLEN     O_WLENB     VSS VSS VDIG_CONTROL VDIG_CONTROL S_WLEN      sky130_fd_sc_hd__inv_1
XO_WWLEN    O_WWLENB    VSS VSS VDIG_CONTROL VDIG_CONTROL S_WWLEN     sky130_fd_sc_hd__inv_1
XO_WDEN     O_WDENB     VSS VSS VDIG_CONTROL VDIG_CONTROL S_WDEN      sky130_fd_sc_hd__inv_1
XO_SAE      O_SAEB      VSS VSS VDIG_CONTROL VDIG_CONTROL S_SAE       sky130_fd_sc_hd__inv_1
XO_PRE      O_PRE_B     VSS VSS VDIG_CONTROL VDIG_CONTROL S_PRE       sky130_fd_sc_hd__inv_1
XO_WLENB    O_WLEN      VSS VSS VDIG_CONTROL VDIG_CONTROL S_WLENB     sky130_fd_sc_hd__inv_1
XO_WWLENB   O_WWLEN     VSS VSS VDIG_CONTROL VDIG_CONTROL S_WWLENB    sky130_fd_sc_hd__inv_1
XO_WDENB    O_WDEN      VSS VSS VDIG_CONTROL VDIG_CONTROL S_WDENB     sky130_fd_sc_hd__inv_1
XO_SAEB     O_SAE       VSS VSS VDIG_CONTROL VDIG_CONTROL S_SAEB      sky130_fd_sc_hd__inv_1

.ends seq_harness

* ------------------------------------------------------------------------------
* rowdec.sp    4-to-16 row decoder with word-line drivers
* ------------------------------------------------------------------------------
* WLEN and WWLEN are the supply rails of the selected row's drivers, driven
* from ctrl_buffers. The NAND4 and the select inverter run from the WLEN rail
* too, so in hold every node on the rail side is at 0 V and GB is at VDD.
* The address lines (both polarities) and the enable complements WLENB and
* WWLENB are the sequencer's 1.8 V outputs. A 1.8 V gate is the only thing
* that makes an NMOS strong at 0.55 V and 0 C, and the NAND4 stack must hold
* N0 of the chosen row low while the rail steps up under it. A PMOS whose
* gate is at 1.8 V and source on the rail is off hard, so the NAND4 is also
* the level shifter.
* DT marks a dynamic-threshold device, body tied to its gate. Its body
* junctions are forward biased only while WLEN or WWLEN is up.

* ------------------------------------------------------------------------------
* One row
* ------------------------------------------------------------------------------
* X3..X0 are the true or complement address lines that select this row.

.subckt rowdec_row X3 X2 X1 X0 WLEN WWLEN WLENB WWLENB WL WWL WWLB VDD VSS

* NAND4 on the WLEN rail
XPN0 N0 X0 WLEN X0 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ DT 0.84/0.35: N0 of unselected rows tracks the rail
XPN1 N0 X1 WLEN X1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ DT 0.84/0.35: as XPN0
XPN2 N0 X2 WLEN X2 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ DT 0.84/0.35: as XPN0
XPN3 N0 X3 WLEN X3 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ DT 0.84/0.35: as XPN0
* Stack nodes share diffusion, so their areas are half a contact.
XNN3 N0 X3 S3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.145 ad=0.29 ps=1.29 pd=2.58             $ 1/0.15, 1.8 V gate: holds N0 of the chosen row under the rail step; LVT 2/0.35 at a 0.55 V gate let N0 rise to 0.47 V
XNN2 S3 X2 S2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.145 ad=0.145 ps=1.29 pd=1.29            $ 1/0.15: as XNN3
XNN1 S2 X1 S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.145 ad=0.145 ps=1.29 pd=1.29            $ 1/0.15: as XNN3
XNN0 S1 X0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.145 ps=2.58 pd=1.29            $ 1/0.15: as XNN3

* Select, high on the chosen row while WLEN is up
XPS SEL N0 WLEN N0 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58     $ DT 12/0.35: XNP gate and p-well with XPK gate; SEL at 50 % 1.4 ns after h1 at ss with 8/0.35
XNS SEL N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58          $ 4/0.35: holds SEL of unselected rows against XPS off, 23 nA/um at fs 0 C
XNF N0 SEL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ 0.84/0.35: pulls N0 back down after the rail step, 1/8 of one XPN
XNSC SEL WLENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ 0.42/0.15, 1.8 V gate: clears SEL within 1 ns after the access

* Driver gate, low on the chosen row while WLEN is up
XNP GB SEL VSS SEL sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 as=6.96 ad=6.96 ps=48.58 pd=48.58      $ DT 24/0.35: 150 fF of driver gate; with its body at VSS, 32/0.35 was the slow step of the word line
DSEL SEL VDD patchwell_pw2dn area=32 pj=24                                                           $ p-well of XNP, 4 x 8 um, to the deep n-well
XPK GB SEL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58          $ 4/0.35: returns GB to VDD after the access, on in hold

* Word-line drivers on the WLEN and WWLEN rails
XPW WL GB WLEN GB sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 as=3.48 ad=6.96 ps=24.29 pd=48.58      $ DT 24/0.35: 240 fF word line at 90 % 6.2 ns after h1 at ss with lumped rows, 7.4 ns at 16/0.35; source shared with the next row
XNW WL GB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58        $ 6/0.35: takes WL the last 0.2 V after the rail, which the PMOS can't
XPWW WWL GB WWLEN GB sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=2.9 ad=5.8 ps=20.29 pd=40.58      $ DT 20/0.35: WWL of 16 cells is about 290 fF; source shared with the next row
XNWW WWL GB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58       $ 6/0.35: as XNW
XNWR WWL WWLENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 0.42/0.15, 1.8 V gate: holds WWL during reads

* Row n-well
* XNWB is a DTMOS in the row's WWL p-well, as MN1 to MN4 of the cell. WWL
* forward-biases it during a write, while in hold its body is at 0 V.
XPWB WWLB WWL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ 2/0.35: restores the n-well after a write, on in hold
XNWB WWLB WWL VSS WWL sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ DT 16/0.35: 150 fF n-well at 10 % 4.2 ns after WWL at 50 % at ss (6.4 ns at 8/0.35); 4/0.35 with its body at VSS gave a 49.7 ns write
DNWB WWL VDD patchwell_pw2dn area=20 pj=18                                                          $ p-well under XNWB, 4 x 5 um, to the deep n-well

.ends rowdec_row

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------

.subckt rowdec S_A0 S_A1 S_A2 S_A3 S_AB0 S_AB1 S_AB2 S_AB3 WLEN WWLEN S_WLENB S_WWLENB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ VDD VSS

* Rows, lines in the order A3 A2 A1 A0
XROW0  S_AB3  S_AB2  S_AB1  S_AB0  WLEN WWLEN S_WLENB S_WWLENB WL0    WWL0   WWLB0  VDD VSS rowdec_row
XROW1  S_AB3  S_AB2  S_AB1  S_A0   WLEN WWLEN S_WLENB S_WWLENB WL1    WWL1   WWLB1  VDD VSS rowdec_row
XROW2  S_AB3  S_AB2  S_A1   S_AB0  WLEN WWLEN S_WLENB S_WWLENB WL2    WWL2   WWLB2  VDD VSS rowdec_row
XROW3  S_AB3  S_AB2  S_A1   S_A0   WLEN WWLEN S_WLENB S_WWLENB WL3    WWL3   WWLB3  VDD VSS rowdec_row
XROW4  S_AB3  S_A2   S_AB1  S_AB0  WLEN WWLEN S_WLENB S_WWLENB WL4    WWL4   WWLB4  VDD VSS rowdec_row
XROW5  S_AB3  S_A2   S_AB1  S_A0   WLEN WWLEN S_WLENB S_WWLENB WL5    WWL5   WWLB5  VDD VSS rowdec_row
XROW6  S_AB3  S_A2   S_A1   S_AB0  WLEN WWLEN S_WLENB S_WWLENB WL6    WWL6   WWLB6  VDD VSS rowdec_row
XROW7  S_AB3  S_A2   S_A1   S_A0   WLEN WWLEN S_WLENB S_WWLENB WL7    WWL7   WWLB7  VDD VSS rowdec_row
XROW8  S_A3   S_AB2  S_AB1  S_AB0  WLEN WWLEN S_WLENB S_WWLENB WL8    WWL8   WWLB8  VDD VSS rowdec_row
XROW9  S_A3   S_AB2  S_AB1  S_A0   WLEN WWLEN S_WLENB S_WWLENB WL9    WWL9   WWLB9  VDD VSS rowdec_row
XROW10 S_A3   S_AB2  S_A1   S_AB0  WLEN WWLEN S_WLENB S_WWLENB WL10   WWL10  WWLB10 VDD VSS rowdec_row
XROW11 S_A3   S_AB2  S_A1   S_A0   WLEN WWLEN S_WLENB S_WWLENB WL11   WWL11  WWLB11 VDD VSS rowdec_row
XROW12 S_A3   S_A2   S_AB1  S_AB0  WLEN WWLEN S_WLENB S_WWLENB WL12   WWL12  WWLB12 VDD VSS rowdec_row
XROW13 S_A3   S_A2   S_AB1  S_A0   WLEN WWLEN S_WLENB S_WWLENB WL13   WWL13  WWLB13 VDD VSS rowdec_row
XROW14 S_A3   S_A2   S_A1   S_AB0  WLEN WWLEN S_WLENB S_WWLENB WL14   WWL14  WWLB14 VDD VSS rowdec_row
XROW15 S_A3   S_A2   S_A1   S_A0   WLEN WWLEN S_WLENB S_WWLENB WL15   WWL15  WWLB15 VDD VSS rowdec_row

.ends rowdec

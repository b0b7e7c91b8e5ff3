* ------------------------------------------------------------------------------
* rowdec.sp    4-to-16 row decoder with word-line drivers
* ------------------------------------------------------------------------------
* WLEN and WWLEN are the supply rails of the selected row's drivers, driven
* from ctrl_buffers. The NAND4 and the select inverter run from the WLEN rail
* too, so in hold every node on the rail side is at 0 V, GB is at VDD, and the
* decoder leaks only through the address inverters.
* DT marks a dynamic-threshold PMOS, body tied to its gate. Its body junctions
* are forward biased only while WLEN or WWLEN is up.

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
XNN3 N0 X3 S3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.29 ad=0.58 ps=2.29 pd=4.58          $ 2/0.35: holds N0 of the chosen row against the rail step
XNN2 S3 X2 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.29 ad=0.29 ps=2.29 pd=2.29          $ 2/0.35: as XNN3
XNN1 S2 X1 S1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.29 ad=0.29 ps=2.29 pd=2.29          $ 2/0.35: as XNN3
XNN0 S1 X0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.29 ps=4.58 pd=2.29         $ 2/0.35: as XNN3

* Select, high on the chosen row while WLEN is up
XPS SEL N0 WLEN N0 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58      $ DT 8/0.35: 110 fF of XNP and XPK gate
XNS SEL N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58          $ 4/0.35: holds SEL of unselected rows against XPS off, 23 nA/um at fs 0 C
XNF N0 SEL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ 0.84/0.35: pulls N0 back down after the rail step, 1/8 of one XPN
XNSC SEL WLENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ 2/0.35: clears SEL after the access; 0.42/0.35 left SEL up for 60 ns at ss

* Driver gate, low on the chosen row while WLEN is up
XNP GB SEL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 as=9.28 ad=9.28 ps=64.58 pd=64.58      $ 32/0.35: 110 fF of driver gate, the slow NMOS step of the select path
XPK GB SEL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58          $ 4/0.35: returns GB to VDD after the access, on in hold

* Word-line drivers on the WLEN and WWLEN rails
XPW WL GB WLEN GB sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=2.32 ad=4.64 ps=16.29 pd=33.16      $ DT 16/0.35: a word line of 16 cells is about 240 fF, source shared with the next row
XNW WL GB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58        $ 6/0.35: takes WL the last 0.2 V after the rail, which the PMOS can't
XPWW WWL GB WWLEN GB sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=1.74 ad=3.48 ps=12.29 pd=24.58    $ DT 12/0.35: WWL of 16 cells is about 290 fF
XNWW WWL GB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58       $ 6/0.35: as XNW
XNWR WWL WWLENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 0.42/0.35: holds WWL during reads, 1/50 of XPWW

* Row n-well
XPWB WWLB WWL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ 2/0.35: restores the n-well after a write, on in hold
XNWB WWLB WWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58      $ 4/0.35: n-well low within the write window at ss

.ends rowdec_row

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------

.subckt rowdec A0 A1 A2 A3 WLEN WWLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ VDD VSS

* Address complements
* The true lines are A0..A3 as driven by ctrl_buffers. Each inverter leaks
* through its PMOS while its bit is 1, so the PMOS is long.
XPA0 AB0 A0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 as=2.9 ad=2.9 ps=20.58 pd=20.58        $ 10/0.6: 70 fF line in 10 ns at ss, 16 nA at ff
XNA0 AB0 A0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58     $ 16/0.35: 70 fF line down before h1 at ss, 4/0.35 took 35 ns
XPA1 AB1 A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 as=2.9 ad=2.9 ps=20.58 pd=20.58        $ 10/0.6: as XPA0
XNA1 AB1 A1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58     $ 16/0.35: as XNA0
XPA2 AB2 A2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 as=2.9 ad=2.9 ps=20.58 pd=20.58        $ 10/0.6: as XPA0
XNA2 AB2 A2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58     $ 16/0.35: as XNA0
XPA3 AB3 A3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 as=2.9 ad=2.9 ps=20.58 pd=20.58        $ 10/0.6: as XPA0
XNA3 AB3 A3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58     $ 16/0.35: as XNA0

* Enable complements
XPE WLENB WLEN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58       $ 1/0.35: 20 fF of clear gates, on in hold
XNE WLENB WLEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ 2/0.35: releases the clears in 5 ns at ss
XPEW WWLENB WWLEN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ 1/0.35: 20 fF of XNWR gates, on in hold
XNEW WWLENB WWLEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ 1/0.35: releases XNWR

* Rows, lines in the order A3 A2 A1 A0
XROW0  AB3 AB2 AB1 AB0 WLEN WWLEN WLENB WWLENB WL0  WWL0  WWLB0  VDD VSS rowdec_row
XROW1  AB3 AB2 AB1 A0  WLEN WWLEN WLENB WWLENB WL1  WWL1  WWLB1  VDD VSS rowdec_row
XROW2  AB3 AB2 A1  AB0 WLEN WWLEN WLENB WWLENB WL2  WWL2  WWLB2  VDD VSS rowdec_row
XROW3  AB3 AB2 A1  A0  WLEN WWLEN WLENB WWLENB WL3  WWL3  WWLB3  VDD VSS rowdec_row
XROW4  AB3 A2  AB1 AB0 WLEN WWLEN WLENB WWLENB WL4  WWL4  WWLB4  VDD VSS rowdec_row
XROW5  AB3 A2  AB1 A0  WLEN WWLEN WLENB WWLENB WL5  WWL5  WWLB5  VDD VSS rowdec_row
XROW6  AB3 A2  A1  AB0 WLEN WWLEN WLENB WWLENB WL6  WWL6  WWLB6  VDD VSS rowdec_row
XROW7  AB3 A2  A1  A0  WLEN WWLEN WLENB WWLENB WL7  WWL7  WWLB7  VDD VSS rowdec_row
XROW8  A3  AB2 AB1 AB0 WLEN WWLEN WLENB WWLENB WL8  WWL8  WWLB8  VDD VSS rowdec_row
XROW9  A3  AB2 AB1 A0  WLEN WWLEN WLENB WWLENB WL9  WWL9  WWLB9  VDD VSS rowdec_row
XROW10 A3  AB2 A1  AB0 WLEN WWLEN WLENB WWLENB WL10 WWL10 WWLB10 VDD VSS rowdec_row
XROW11 A3  AB2 A1  A0  WLEN WWLEN WLENB WWLENB WL11 WWL11 WWLB11 VDD VSS rowdec_row
XROW12 A3  A2  AB1 AB0 WLEN WWLEN WLENB WWLENB WL12 WWL12 WWLB12 VDD VSS rowdec_row
XROW13 A3  A2  AB1 A0  WLEN WWLEN WLENB WWLENB WL13 WWL13 WWLB13 VDD VSS rowdec_row
XROW14 A3  A2  A1  AB0 WLEN WWLEN WLENB WWLENB WL14 WWL14 WWLB14 VDD VSS rowdec_row
XROW15 A3  A2  A1  A0  WLEN WWLEN WLENB WWLENB WL15 WWL15 WWLB15 VDD VSS rowdec_row

.ends rowdec

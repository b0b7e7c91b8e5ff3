* ------------------------------------------------------------------------------
* rowdec.sp    4-to-16 row decoder with word-line drivers
* ------------------------------------------------------------------------------
* WLEN and WWLEN are the supply rails of the selected row's drivers, driven
* from ctrl_buffers. The select inverter runs from the WLEN rail, so in hold
* SEL is at 0 V and GB is at VDD. The NAND4 pull-ups sit on VDD, so only the
* old and the new row's N0 switch in an access. With the pull-ups on the rail,
* N0 of the 15 other rows rose and fell with it, and the rail drew 0.31 uW
* more at tt (split power run).
* The address lines (both polarities) and the enable complement WLENB are the
* sequencer's 1.8 V outputs. A 1.8 V gate is the only thing that makes an
* NMOS strong at 0.55 V and 0 C: with 0.1 V across it at ss, 0 C, an LVT
* NMOS of 0.15 um length passes 0.03 uA/um with its gate at 0.55 V, and a
* 0.42/0.15 passes 35 uA with its gate at 1.8 V.
* The NAND4 stack must hold N0 of the chosen row low while the rail steps up
* under it.
* The NAND4 is NMOS only, so it is also the level shifter. Its pull-ups are
* source followers from VDD on the complements of the stack's lines, which
* keeps it static and leaves only minimum gates on the 1.8 V address lines.
* The 16 NAND4 and the four feet sit in one block at the foot of the
* decoder, so the address lines stay inside that block and each N0 runs up
* to its row at VDD level. Along the height, only WLENB swings 1.8 V, and
* WLENB also clears WWL, so WWLENB stops at ctrl_buffers.
* PMOS pull-ups on VDD-level copies of the lines would leak 0.8 uA at ff,
* 70 C through the chosen row in hold.
* DT marks a dynamic-threshold device, body tied to its gate. Its body
* junctions are forward biased only while WLEN or WWLEN is up. XNP takes its
* body through 44 kOhm to cut the rail current of an access. XPS keeps its
* body on N0, because a 44 kOhm feed there stopped the transient at ff, 0 C,
* 0.65 V (timestep too small at the n-well) and saved nothing measurable in
* the power bench.

* ------------------------------------------------------------------------------
* NAND4 of one row
* ------------------------------------------------------------------------------
* X3 and X2 are the true or complement lines of A3 and A2 that select this
* row, XB3 and XB2 their complements, and FOOT the shared lower half of its
* NAND4 stack. A row whose A3 and A2 match takes N0 from its foot through
* the upper pair, which passes the full VDD with 1.8 V on its gates, so the
* pull-ups on A1 and A0 sit in the foot.

.subckt rowdec_nand X3 X2 XB3 XB2 FOOT N0 VDD VSS
* NAND4 on VDD
XNU2 VDD XB2 N0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    $ 0.42/0.15 follower, 1.8 V gate: old row's N0 at 90 % 1.6 ns after the capture at ss (column bench)
XNU3 VDD XB3 N0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    $ 0.42/0.15: as XNU2
* Stack nodes share diffusion, so their areas are half a contact.
XNN3 N0 X3 S3 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.087 ad=0.174 ps=0.89 pd=1.78         $ 0.6/0.15, 1.8 V gate: holds N0 of the chosen row under the rail step, and within 0.14 V of ground when WLEN falls at ff 0 C (column bench)
XNN2 S3 X2 FOOT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.087 ps=1.78 pd=0.89       $ 0.6/0.15: as XNN3

.ends rowdec_nand

* ------------------------------------------------------------------------------
* Drivers of one row
* ------------------------------------------------------------------------------
* N0 is low on the chosen row.

.subckt rowdec_row N0 WLEN WWLEN WLENB WL WWL WWLB VDD VSS

* Select, high on the chosen row while WLEN is up
XPS SEL N0 WLEN N0 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58      $ DT 8/0.35: XNP gate and p-well with XPK gate; its gate is most of N0's load, and its channel charge pulls N0 below ground when WLEN falls
XNS SEL N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58          $ 4/0.35: holds SEL of unselected rows against XPS off, 23 nA/um at fs 0 C
XNF N0 SEL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ 0.84/0.35: holds N0 of the chosen row down while SEL is high
XNSC SEL WLENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ 0.42/0.15, 1.8 V gate: clears SEL within 1 ns after the access

* Driver gate, low on the chosen row while WLEN is up
XNP GB SEL VSS SELW sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 as=6.96 ad=6.96 ps=48.58 pd=48.58      $ DT 24/0.35: 150 fF of driver gate; with its body at VSS, 32/0.35 was the slow step of the word line
DSEL SELW VDD patchwell_pw2dn area=32 pj=24                                                           $ p-well of XNP, 4 x 8 um, to the deep n-well
XPK GB SEL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58          $ 4/0.35: returns GB to VDD after the access, on in hold

* Word-line drivers on the WLEN and WWLEN rails
* XNWC and XNWR clear the word lines as soon as WLENB rises.
* The falling rail pulls GB to about -0.3 V, and XPK brings it back to VDD
* only some 20 ns later, so XNW alone left WL at 0.19 V 5 ns after SAE at ss.
XPW WL GB WLEN GB sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ DT 16/0.35: WL at 90 % 10.0 ns after h1 at ss (column bench), 9.7 ns at 24/0.35, which with XPWW at 20/0.35 took 0.31 uW more at tt (power bench); own source in this row's GB n-well
XNW WL GB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58          $ 4/0.35: holds WL of the other rows during an access, a gate on GB; at 2/0.35 the power bench at tt did not end in 20 minutes
XNWC WL WLENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ 0.42/0.15, 1.8 V gate: WL under 2 mV 5 ns after SAE at ss (column bench), for 0.15 uW more on the 1.8 V cells at tt
XPWW WWL GB WWLEN GB sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58      $ DT 14/0.35: WWL of 16 cells is about 290 fF; write 29.4 ns at sf, 0 C (column bench), over 30 ns at 10/0.35; own source in this row's GB n-well
XNWW WWL GB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58         $ 4/0.35: as XNW
XNWR WWL WLENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 0.42/0.15, 1.8 V gate: clears WWL after a write; in a read WWL rests behind XPWW on the WWLEN rail at 0 V, every word line under 1.2 mV at SAE plus 5 ns at ss (column bench)

* Row n-well
* XNWB is a DTMOS in the row's WWL p-well, as MN1 to MN4 of the cell. WWL
* forward-biases it during a write, while in hold its body is at 0 V.
XPWB WWLB WWL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ 2/0.35: restores the n-well after a write, on in hold
XNWB WWLB WWL VSS WWL sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ DT 16/0.35: 150 fF n-well at 10 % 4.2 ns after WWL at 50 % at ss (6.4 ns at 8/0.35); 4/0.35 with its body at VSS gave a 49.7 ns write
DNWB WWL VDD patchwell_pw2dn area=20 pj=18                                                          $ p-well under XNWB, 4 x 5 um, to the deep n-well

* Body feed of XNP
Xselect_feed SEL SELW VSS sky130_fd_pr__res_high_po w=0.35 l=40                                     $ 44 kOhm

* Wells to substrate
* The decoder is not drawn, so areas are estimates for a row at the cell's
* 12.985 um pitch. The GB n-well holds XPW and XPWW as four fingers each
* with its tap, and lies 4.5 um from the deep n-well. The VDD n-well of XPK
* and XPWB is a stripe 4 um wide along the decoder, and each row takes 13 um
* of it. One deep n-well a row holds the p-wells of XNP and XNWB.
* GB dips to about -0.3 V when the rail falls, which forward-biases its junction.
* The junction sits behind the n-well's own resistance: without it the
* transient stopped at fs, 0 C (timestep too small at the end of a write).
DGBW         VSS GBW  patchwell_pd2nw area=88  pj=38                                                $ GB n-well, 8 x 11 um
RGBW         GBW GB   rnwell l=5.5 w=8                                                             $ half the GB n-well's length from its body taps
DN0W         VSS N0   patchwell_pd2nw area=14  pj=20                                                $ n-well of XPS, 8.4 x 1.7 um
DVDDW        VSS VDD  patchwell_pd2nw area=52  pj=26                                                $ VDD n-well, 4 x 13 um
DDNW         VSS VDD  patchwell_ps2dn area=120 pj=44                                                $ deep n-well, 10 x 12 um

* Vertical bipolars
* Cards per um2 of emitter as in sense_amp.sp, areas from the as and ad
* above. The NPN have a DT NMOS p-well as base and the deep n-well as
* collector, the PNP a DT PMOS n-well as base and the substrate as collector.
QSEL_VSS  VDD SELW VSS   rowdec_npn area=6.96   $ XNP source
QSEL_GB   VDD SELW GB    rowdec_npn area=6.96   $ XNP drain
QWWL_VSS  VDD WWL  VSS   rowdec_npn area=4.64   $ XNWB source
QWWL_WWLB VDD WWL  WWLB  rowdec_npn area=4.64   $ XNWB drain
QN0_WLEN  VSS N0   WLEN  rowdec_pnp area=2.32   $ XPS source
QN0_SEL   VSS N0   SEL   rowdec_pnp area=2.32   $ XPS drain
QGB_WLEN  VSS GB   WLEN  rowdec_pnp area=4.64   $ XPW source
QGB_WL    VSS GB   WL    rowdec_pnp area=4.64   $ XPW drain
QGB_WWLEN VSS GB   WWLEN rowdec_pnp area=4.06   $ XPWW source
QGB_WWL   VSS GB   WWL   rowdec_pnp area=4.06   $ XPWW drain

.model rowdec_npn npn
+ is  = 4.009e-18   bf  = 38.69     nf  = 1.0394    vaf = 100
+ ise = 3.296e-16   ne  = 1.792     ikf = 8.380e-4
+ br  = 1           nr  = 0.8976    ikr = 3.680e-7
+ xti = 1.0713      eg  = 1.188     xtb = 0         tnom = 30

.model rowdec_pnp pnp
+ is  = 3.022e-18   bf  = 18.41     nf  = 1.028     vaf = 152.06
+ ise = 2.050e-16   ne  = 1.6444    ikf = 7.135e-5
+ br  = 0.2675      nr  = 1         ikr = 9.283e-4  var = 4.3
+ xti = 1.1         eg  = 1.2       xtb = 2.2132    tnom = 30

.ends rowdec_row

* ------------------------------------------------------------------------------
* Shared foot
* ------------------------------------------------------------------------------
* The lower half of the NAND4 stack, on A1 and A0, serves the four rows with
* the same A1 and A0, so each of those lines carries two foot gates and two
* follower gates in place of eight stack gates and eight followers. FOOT is
* a static NAND2 output: low when A1 and A0 match, else at VDD.

.subckt rowdec_foot X1 X0 XB1 XB0 FOOT VDD VSS
XNU1 VDD XB1 FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ 0.42/0.15 follower, 1.8 V gate: minimum gate on the address line
XNU0 VDD XB0 FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ 0.42/0.15: as XNU1
XNN1 FOOT X1 S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.145 ad=0.29 ps=1.29 pd=2.58    $ 1/0.15, 1.8 V gate: in series under the upper pair; each A1 or A0 line carries two of them, so width here costs the lines little
XNN0 S1 X0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.145 ps=2.58 pd=1.29     $ 1/0.15: as XNN1
.ends rowdec_foot

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------

.subckt rowdec S_A0 S_A1 S_A2 S_A3 S_AB0 S_AB1 S_AB2 S_AB3 WLEN WWLEN S_WLENB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ VDD VSS

* Wire
* The decoder is not drawn. A line along its 16 rows of 12.985 um takes the
* extracted bitline's 1.47 fF a row pitch, 23.5 fF. The NAND4 block is 16
* gates of about 2.5 um, so its lines run 40 um (4.6 fF). N0 of row k runs
* k + 1 pitches from the block.
CWIRE_A0     S_A0     VSS 4.6f
CWIRE_A1     S_A1     VSS 4.6f
CWIRE_A2     S_A2     VSS 4.6f
CWIRE_A3     S_A3     VSS 4.6f
CWIRE_AB0    S_AB0    VSS 4.6f
CWIRE_AB1    S_AB1    VSS 4.6f
CWIRE_AB2    S_AB2    VSS 4.6f
CWIRE_AB3    S_AB3    VSS 4.6f
CWIRE_FOOT0  FOOT0    VSS 4.6f
CWIRE_FOOT1  FOOT1    VSS 4.6f
CWIRE_FOOT2  FOOT2    VSS 4.6f
CWIRE_FOOT3  FOOT3    VSS 4.6f
CWIRE_WLENB  S_WLENB  VSS 23.5f
CWIRE_WLEN   WLEN     VSS 23.5f
CWIRE_WWLEN  WWLEN    VSS 23.5f
CWIRE_N0_0  N0_0  VSS 1.47f
CWIRE_N0_1  N0_1  VSS 2.94f
CWIRE_N0_2  N0_2  VSS 4.41f
CWIRE_N0_3  N0_3  VSS 5.88f
CWIRE_N0_4  N0_4  VSS 7.35f
CWIRE_N0_5  N0_5  VSS 8.82f
CWIRE_N0_6  N0_6  VSS 10.29f
CWIRE_N0_7  N0_7  VSS 11.76f
CWIRE_N0_8  N0_8  VSS 13.23f
CWIRE_N0_9  N0_9  VSS 14.70f
CWIRE_N0_10 N0_10 VSS 16.17f
CWIRE_N0_11 N0_11 VSS 17.64f
CWIRE_N0_12 N0_12 VSS 19.11f
CWIRE_N0_13 N0_13 VSS 20.58f
CWIRE_N0_14 N0_14 VSS 22.05f
CWIRE_N0_15 N0_15 VSS 23.52f

* Feet, by A1 and A0: the stack's lines, then their complements
XFOOT0 S_AB1 S_AB0 S_A1  S_A0  FOOT0 VDD VSS rowdec_foot
XFOOT1 S_AB1 S_A0  S_A1  S_AB0 FOOT1 VDD VSS rowdec_foot
XFOOT2 S_A1  S_AB0 S_AB1 S_A0  FOOT2 VDD VSS rowdec_foot
XFOOT3 S_A1  S_A0  S_AB1 S_AB0 FOOT3 VDD VSS rowdec_foot

* NAND4: the lines of A3 and A2, their complements, the foot
XNAND0 S_AB3 S_AB2 S_A3 S_A2 FOOT0 N0_0 VDD VSS rowdec_nand
XNAND1 S_AB3 S_AB2 S_A3 S_A2 FOOT1 N0_1 VDD VSS rowdec_nand
XNAND2 S_AB3 S_AB2 S_A3 S_A2 FOOT2 N0_2 VDD VSS rowdec_nand
XNAND3 S_AB3 S_AB2 S_A3 S_A2 FOOT3 N0_3 VDD VSS rowdec_nand
XNAND4 S_AB3 S_A2 S_A3 S_AB2 FOOT0 N0_4 VDD VSS rowdec_nand
XNAND5 S_AB3 S_A2 S_A3 S_AB2 FOOT1 N0_5 VDD VSS rowdec_nand
XNAND6 S_AB3 S_A2 S_A3 S_AB2 FOOT2 N0_6 VDD VSS rowdec_nand
XNAND7 S_AB3 S_A2 S_A3 S_AB2 FOOT3 N0_7 VDD VSS rowdec_nand
XNAND8 S_A3 S_AB2 S_AB3 S_A2 FOOT0 N0_8 VDD VSS rowdec_nand
XNAND9 S_A3 S_AB2 S_AB3 S_A2 FOOT1 N0_9 VDD VSS rowdec_nand
XNAND10 S_A3 S_AB2 S_AB3 S_A2 FOOT2 N0_10 VDD VSS rowdec_nand
XNAND11 S_A3 S_AB2 S_AB3 S_A2 FOOT3 N0_11 VDD VSS rowdec_nand
XNAND12 S_A3 S_A2 S_AB3 S_AB2 FOOT0 N0_12 VDD VSS rowdec_nand
XNAND13 S_A3 S_A2 S_AB3 S_AB2 FOOT1 N0_13 VDD VSS rowdec_nand
XNAND14 S_A3 S_A2 S_AB3 S_AB2 FOOT2 N0_14 VDD VSS rowdec_nand
XNAND15 S_A3 S_A2 S_AB3 S_AB2 FOOT3 N0_15 VDD VSS rowdec_nand

* Rows
XROW0  N0_0 WLEN WWLEN S_WLENB WL0 WWL0 WWLB0 VDD VSS rowdec_row
XROW1  N0_1 WLEN WWLEN S_WLENB WL1 WWL1 WWLB1 VDD VSS rowdec_row
XROW2  N0_2 WLEN WWLEN S_WLENB WL2 WWL2 WWLB2 VDD VSS rowdec_row
XROW3  N0_3 WLEN WWLEN S_WLENB WL3 WWL3 WWLB3 VDD VSS rowdec_row
XROW4  N0_4 WLEN WWLEN S_WLENB WL4 WWL4 WWLB4 VDD VSS rowdec_row
XROW5  N0_5 WLEN WWLEN S_WLENB WL5 WWL5 WWLB5 VDD VSS rowdec_row
XROW6  N0_6 WLEN WWLEN S_WLENB WL6 WWL6 WWLB6 VDD VSS rowdec_row
XROW7  N0_7 WLEN WWLEN S_WLENB WL7 WWL7 WWLB7 VDD VSS rowdec_row
XROW8  N0_8 WLEN WWLEN S_WLENB WL8 WWL8 WWLB8 VDD VSS rowdec_row
XROW9  N0_9 WLEN WWLEN S_WLENB WL9 WWL9 WWLB9 VDD VSS rowdec_row
XROW10 N0_10 WLEN WWLEN S_WLENB WL10 WWL10 WWLB10 VDD VSS rowdec_row
XROW11 N0_11 WLEN WWLEN S_WLENB WL11 WWL11 WWLB11 VDD VSS rowdec_row
XROW12 N0_12 WLEN WWLEN S_WLENB WL12 WWL12 WWLB12 VDD VSS rowdec_row
XROW13 N0_13 WLEN WWLEN S_WLENB WL13 WWL13 WWLB13 VDD VSS rowdec_row
XROW14 N0_14 WLEN WWLEN S_WLENB WL14 WWL14 WWLB14 VDD VSS rowdec_row
XROW15 N0_15 WLEN WWLEN S_WLENB WL15 WWL15 WWLB15 VDD VSS rowdec_row

.ends rowdec

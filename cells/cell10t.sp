* ------------------------------------------------------------------------------
* cell10t.sp    differential 10T cell with swapped body bias
* ------------------------------------------------------------------------------
* Device figures are at 0.55 V unless stated, from single-device sweeps and
* cell runs. Bias marked FBB is a forward body bias of 0.55 to 0.65 V, beyond
* the 0.3 V that the kit's models are fitted to, so those figures are
* extrapolated. Every device has its own diffusion (ad = as = W x 0.29 um).

.subckt cell10t BL BLB WL WWL WWLB VDD VSS

* ------------------------------------------------------------------------------
* Storage inverters
* ------------------------------------------------------------------------------
* pull-up 0.42/0.75 LVT: 377 nA FBB at ss 0 C lifts the low node to 0.9 VDD
* 16.9 ns after WWL (bitline pulled low through 2 kohm onto 40 fF), and
* 1.05 uA at fs 0 C in hold still leaves 124 mV of SNM; Vth sigma 19.4 mV
XMP1 Q     QB  VDD WWLB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMP2 QB    Q   VDD WWLB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* pull-down 0.84/0.30 LVT: Vth sigma 10.9 mV; hold SNM at fs 0 C 124 mV
* against 82 mV for nfet_01v8 of the same size
XMN1 Q     QB  VSS WWL  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMN2 QB    Q   VSS WWL  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* ------------------------------------------------------------------------------
* Write access, DTMOS on WWL
* ------------------------------------------------------------------------------
* 1.68/0.35 LVT: the MN5 and MN3 stack sinks 2.54 uA FBB at fs 0 C, and the
* write margin at fs 0 C is 342 mV. With MN3 to MN6 at 1.26/0.35 these are
* 1.75 uA and 141 mV, and with nfet_01v8 for MN3 and MN4 the margin is 43 mV
XMN3 QMID  WWL Q   WWL  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMN4 QBMID WWL QB  WWL  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* ------------------------------------------------------------------------------
* Bitline access, DTMOS on WL
* ------------------------------------------------------------------------------
* 1.68/0.35 LVT: write margin at fs 0 C 342 mV against 65 mV with nfet_01v8
* for MN5 and MN6 (6 mV with nfet_01v8 for MN3 to MN6); off, 25 pA from a
* bitline at ff 70 C 0.65 V (18 pA at 1.26/0.35)
XMN5 BL    WL  QMID  WL  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMN6 BLB   WL  QBMID WL  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* ------------------------------------------------------------------------------
* Read drivers, body on the substrate
* ------------------------------------------------------------------------------
* 1.68/0.50 LVT: cell read current 535 nA at ss 0 C and 421 nA at fs 0 C.
* Over 50 mismatch samples the 18 ns split on 40 fF is 190 mV mean and 24 mV
* sigma at fs, 118 mV at mean - 3 sigma; 1.0/0.50 gave 43 mV, below the
* 50 mV floor. The wider driver fights QB rising while Q is still high, so
* the write at ss takes 16.9 ns against 14.6 ns at 1.0/0.50.
* nfet_01v8 at 1.68/0.50 gives 50 and 34 nA, and still 137 nA at fs when
* 5 um wide. Hold leakage at ff 70 C 0.65 V is 1.717 nA a cell with LVT and
* 1.705 nA with nfet_01v8, so the LVT read stack costs 12 pA.
XMN7 QMID  QB  VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMN8 QBMID Q   VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* ------------------------------------------------------------------------------
* Wire of the inner nodes
* ------------------------------------------------------------------------------
* Mean over the 16 cells of the tile extracted by `signoff extract
* signoff/tile.toml` (Magic, 2.74 fF on Q, 2.73 on QB, 1.47 on QMID and
* QBMID). Coupling to a neighbouring cell's nodes is put on VSS. The lines'
* own wire is in the array's wire estimate, and the tile's LVS view leaves
* these out.
CW_Q_VSS        Q      VSS    1.20f
CW_QB_VSS       QB     VSS    1.16f
CW_Q_QB         Q      QB     0.43f
CW_Q_VDD        Q      VDD    0.25f
CW_QB_VDD       QB     VDD    0.25f
CW_Q_WWL        Q      WWL    0.15f
CW_QB_WWL       QB     WWL    0.15f
CW_Q_WWLB       Q      WWLB   0.14f
CW_QB_WWLB      QB     WWLB   0.17f
CW_Q_BL         Q      BL     0.08f
CW_QB_BLB       QB     BLB    0.08f
CW_Q_BLB        Q      BLB    0.06f
CW_QB_BL        QB     BL     0.06f
CW_Q_QMID       Q      QMID   0.36f
CW_QB_QBMID     QB     QBMID  0.36f
CW_Q_QBMID      Q      QBMID  0.06f
CW_QB_QMID      QB     QMID   0.06f
CW_QMID_QBMID   QMID   QBMID  0.33f
CW_QMID_BL      QMID   BL     0.17f
CW_QBMID_BLB    QBMID  BLB    0.17f
CW_QMID_WWL     QMID   WWL    0.16f
CW_QBMID_WWL    QBMID  WWL    0.16f
CW_QMID_WL      QMID   WL     0.13f
CW_QBMID_WL     QBMID  WL     0.13f
CW_QMID_VSS     QMID   VSS    0.16f
CW_QBMID_VSS    QBMID  VSS    0.16f
CW_QMID_VDD     QMID   VDD    0.08f
CW_QBMID_VDD    QBMID  VDD    0.08f

.ends cell10t

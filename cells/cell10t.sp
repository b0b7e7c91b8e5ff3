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
* 18.7 ns after WWL, and 1.05 uA at fs 0 C in hold still leaves 124 mV of SNM;
* Vth sigma 19.4 mV
XMP1 Q     QB  VDD WWLB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMP2 QB    Q   VDD WWLB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* pull-down 0.84/0.30 LVT: Vth sigma 10.9 mV; hold SNM at fs 0 C 124 mV
* against 82 mV for nfet_01v8 of the same size
XMN1 Q     QB  VSS WWL  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMN2 QB    Q   VSS WWL  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* ------------------------------------------------------------------------------
* Write access, DTMOS on WWL
* ------------------------------------------------------------------------------
* 1.26/0.35 LVT: 3.85 uA FBB at fs 0 C, write margin at fs 150 mV against
* 28 mV for nfet_01v8
XMN3 QMID  WWL Q   WWL  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMN4 QBMID WWL QB  WWL  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* ------------------------------------------------------------------------------
* Bitline access, DTMOS on WL
* ------------------------------------------------------------------------------
* 1.26/0.35 LVT: write margin at fs 150 mV against 39 mV for nfet_01v8;
* off, 18 pA from a bitline at ff 70 C 0.65 V
XMN5 BL    WL  QMID  WL  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMN6 BLB   WL  QBMID WL  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* ------------------------------------------------------------------------------
* Read drivers, body on the substrate
* ------------------------------------------------------------------------------
* 1.0/0.50 LVT: cell read current 274 nA at ss 0 C and 216 nA at fs 0 C.
* nfet_01v8 of the same size gives 27 and 17.5 nA, and still 136 nA at fs
* when 5 um wide. Hold leakage at ff 70 C 0.65 V is 1.697 nA a cell with LVT
* and 1.691 nA with nfet_01v8, so the LVT read stack costs 6 pA.
XMN7 QMID  QB  VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.50 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN8 QBMID Q   VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.50 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends cell10t

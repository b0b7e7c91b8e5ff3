* ------------------------------------------------------------------------------
* precharge.sp    bitline precharge and equalizer
* ------------------------------------------------------------------------------

.subckt precharge BL BLB PRE_B VDD

Xpull_bl    BL   PRE_B  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 as=0.435  ad=0.435  ps=3.58  pd=3.58  $ 1.5/0.35: 40 fF within 0.25 mV of VDD 100 ns after a write at ss, 1/0.5 leaves 19 mV
Xpull_blb   BLB  PRE_B  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 as=0.435  ad=0.435  ps=3.58  pd=3.58  $ 1.5/0.35: as Xpull_bl
Xequalize   BL   PRE_B  BLB  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26  pd=2.26  $ 0.84/0.35: shares charge between the bitlines while the pull-ups slew

.ends precharge

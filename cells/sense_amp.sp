* ------------------------------------------------------------------------------
* sense_amp.sp    StrongARM sense amplifier with output latch
* ------------------------------------------------------------------------------
* Every NMOS of the StrongARM and the header enable sits in one p-well (net
* well) inside a deep n-well at VDD, fed from SAE through 11 kOhm of poly.
* While SAE is high the p-well forward-biases those NMOS by up to the full
* supply, which is what lets the latch resolve at ss, 0 C and 0.55 V. The
* bias lies beyond the 0.3 V that the kit's models are fitted to. The p-well
* then also conducts into every n+ region near 0 V, and the 44 kOhm feed
* holds the current drawn from SAE to 0.80 uA at tt and 3.2 uA at ff, 70 C
* (47 uA without it). It was 11 kOhm until the macro's power came out at
* 12.4 uW against 12. The timing figures beside the devices were taken on
* this block alone with the 11 kOhm feed. With 44 kOhm, in the column bench at
* ss, Q is valid 14.1 to 14.5 ns after SAE, against 12 ns in the read budget. While SAE is low the p-well sits at 0 V, so the idle leakage
* is that of plain devices.
* The set and reset pulses run from SAE, so they are dark while idle, and the
* set and reset drives sit under headers that SAE opens, to keep the low side
* of the output latch from leaking.

.subckt sense_amp BL BLB SAE Q VDD VSS

* StrongARM core, p-well fed from SAE
Xtail            tail       SAE       VSS        well  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.4  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 4/0.4: core decides 4.3 ns after SAE at ss
Xinput_bl        drain_bl   BL        tail       well  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 4/0.5: 2 um2, offset sigma 9.6 mV over 40 samples at tt (8.9 mV with an 11 kOhm well feed), 10.5 mV at 2/0.5
Xinput_blb       drain_blb  BLB       tail       well  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 4/0.5: as Xinput_bl
Xcross_n_set     set_b      reset_b   drain_bl   well  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.4  as=0.29   ad=0.29   ps=2.58  pd=2.58  $ 1/0.4: offset sigma 8.9 mV, 11.7 mV with 0.49/0.4 and 0.59/0.35 PMOS
Xcross_n_reset   reset_b    set_b     drain_blb  well  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.4  as=0.29   ad=0.29   ps=2.58  pd=2.58  $ 1/0.4: as Xcross_n_set
Xcross_p_set     set_b      reset_b   VDD        VDD  sky130_fd_pr__pfet_01v8_lvt w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98  pd=2.98  $ 1.2/0.35: Vth sigma 20 mV at 0.59/0.35, so about doubled
Xcross_p_reset   reset_b    set_b     VDD        VDD  sky130_fd_pr__pfet_01v8_lvt w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98  pd=2.98  $ 1.2/0.35: as Xcross_p_set

* StrongARM precharge
Xprecharge_set   set_b      SAE       VDD        VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.35: minimum, output back to 90 % VDD 20 ns after SAE falls at ss
Xprecharge_reset reset_b    SAE       VDD        VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.35: as Xprecharge_set
Xprecharge_bl    drain_bl   SAE       VDD        VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.35: inner node back to 90 % VDD 17 ns after SAE falls at ss
Xprecharge_blb   drain_blb  SAE       VDD        VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.35: as Xprecharge_bl

* Header enable
Xenable_n        enable_b   SAE       VSS        well  sky130_fd_pr__nfet_01v8_lvt w=2.8  l=0.4  as=0.812  ad=0.812  ps=6.18  pd=6.18  $ 2.8/0.4: opens both headers 1.4 ns after SAE at ss, before the core decides
Xenable_p        enable_b   SAE       VDD        VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 as=0.29   ad=0.29   ps=2.58  pd=2.58  $ 1/0.35: closes the headers 11 ns after SAE falls at ss, 0.42/0.5 takes 111 ns

* Set and reset pulses, run from SAE
Xset_pulse_p     set        set_b     SAE        VDD  sky130_fd_pr__pfet_01v8_lvt w=2.8  l=0.35 as=0.812  ad=0.812  ps=6.18  pd=6.18  $ 2.8/0.35: pulse 1.9 ns after set_b at ss
Xset_pulse_n     set        set_b     VSS        VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.4: holds the pulse low between decisions
Xreset_pulse_p   reset      reset_b   SAE        VDD  sky130_fd_pr__pfet_01v8_lvt w=2.8  l=0.35 as=0.812  ad=0.812  ps=6.18  pd=6.18  $ 2.8/0.35: as Xset_pulse_p, equal loads on both outputs
Xreset_pulse_n   reset      reset_b   VSS        VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.4: as Xset_pulse_n

* Output latch drives
Xset_head        set_top    enable_b  VDD        VDD  sky130_fd_pr__pfet_01v8_lvt w=5.6  l=0.5  as=1.624  ad=1.624  ps=11.78 pd=11.78 $ 5.6/0.5: column idle 11.8 nA at ff 70 C, 8/0.5 adds 1.9 nA
Xset_drive       Q          set_b     set_top    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.4  l=0.35 as=0.406  ad=0.406  ps=3.38  pd=3.38  $ 1.4/0.35: Q up 11.6 ns after SAE at ss with the 11 kOhm feed, 5 fF load
Xreset_head      reset_top  enable_b  VDD        VDD  sky130_fd_pr__pfet_01v8_lvt w=5.6  l=0.5  as=1.624  ad=1.624  ps=11.78 pd=11.78 $ 5.6/0.5: as Xset_head
Xreset_drive     qb         reset_b   reset_top  VDD  sky130_fd_pr__pfet_01v8_lvt w=1.4  l=0.35 as=0.406  ad=0.406  ps=3.38  pd=3.38  $ 1.4/0.35: as Xset_drive, equal loads on both outputs
Xset_down        qb         set       VSS        VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5  l=0.35 as=1.015  ad=1.015  ps=7.58  pd=7.58  $ 3.5/0.35: as Xreset_down
Xreset_down      Q          reset     VSS        VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5  l=0.35 as=1.015  ad=1.015  ps=7.58  pd=7.58  $ 3.5/0.35: Q down 10.8 ns after SAE at ss with the 11 kOhm feed, 5 fF load

* Output latch keepers
Xkeep_q_p        Q          qb        VDD        VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.18: 43 nA at fs against 1.1 uA of Xreset_down, 0.08 nA idle at ff
Xkeep_q_n        Q          qb        VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.5: 0.17 uA at sf 70 C, where Q still sets in 5.2 ns
Xkeep_qb_p       qb         Q         VDD        VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.18: as Xkeep_q_p
Xkeep_qb_n       qb         Q         VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.5: as Xkeep_q_n

* Wells, one column's share
* The junction cards are the kit's without their series resistance (see
* cells/junction_models.py), because the kit's cards make ngspice's transient
* draw microamps of false current near zero bias.
Xwell_feed       SAE        well      VSS             sky130_fd_pr__res_high_po w=0.35 l=40                                            $ 44 kOhm: caps the forward well current
Dwell            well       VDD       patchwell_pw2dn area=24 pj=20                                                                    $ p-well, 6 x 4 um
Dwell_deep       VSS        VDD       patchwell_ps2dn area=80 pj=36                                                                    $ deep n-well, 10 x 8 um

.ends sense_amp

* ------------------------------------------------------------------------------
* sense_amp.sp    StrongARM sense amplifier with output latch
* ------------------------------------------------------------------------------
* Every NMOS of the StrongARM and the header enable sits in one p-well (net
* well) inside a deep n-well at VDD, fed from SAE through 44 kOhm of poly.
* While SAE is high the p-well forward-biases those NMOS by up to the full
* supply, which is what lets the latch resolve at ss, 0 C and 0.55 V. The
* bias lies beyond the 0.3 V that the kit's models are fitted to. The feed
* holds the current drawn from SAE to 0.80 uA at tt and 3.2 uA at ff, 70 C
* (47 uA without it). While SAE is low the p-well sits at 0 V, so the idle
* leakage is that of plain devices.
* The output headers are dynamic-threshold PMOS (DT), their n-well fed from
* enable_b through 44 kOhm. Plain LVT headers took Q up 20.6 ns after SAE at
* sf, 0 C, 0.55 V, because that corner puts the PMOS threshold at the supply.
* The feed limits the headers' forward current when hot, and the well is back
* at VDD while SAE is low.

.subckt sense_amp BL BLB SAE Q VDD VSS

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

* core, p-well fed from SAE
Xtail            tail       SAE       VSS        well     sky130_fd_pr__nfet_01v8_lvt w=4    l=0.4  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 4/0.4: core decides 4.3 ns after SAE at ss
Xinput_bl        drain_bl   BL        tail       well     sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 4/0.5: 2 um2, offset sigma 11.1 mV over 40 samples at tt (sa bench with this output stage)
Xinput_blb       drain_blb  BLB       tail       well     sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 4/0.5: as Xinput_bl
Xcross_n_set     set_b      reset_b   drain_bl   well     sky130_fd_pr__nfet_01v8_lvt w=1    l=0.4  as=0.29   ad=0.29   ps=2.58  pd=2.58  $ 1/0.4: offset sigma 8.9 mV, 11.7 mV with 0.49/0.4 and 0.59/0.35 PMOS
Xcross_n_reset   reset_b    set_b     drain_blb  well     sky130_fd_pr__nfet_01v8_lvt w=1    l=0.4  as=0.29   ad=0.29   ps=2.58  pd=2.58  $ 1/0.4: as Xcross_n_set
Xcross_p_set     set_b      reset_b   VDD        VDD      sky130_fd_pr__pfet_01v8_lvt w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98  pd=2.98  $ 1.2/0.35: Vth sigma 20 mV at 0.59/0.35, so about doubled
Xcross_p_reset   reset_b    set_b     VDD        VDD      sky130_fd_pr__pfet_01v8_lvt w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98  pd=2.98  $ 1.2/0.35: as Xcross_p_set

* precharge
Xprecharge_set   set_b      SAE       VDD        VDD      sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.35: minimum, output back to 90 % VDD 20 ns after SAE falls at ss
Xprecharge_reset reset_b    SAE       VDD        VDD      sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.35: as Xprecharge_set
Xprecharge_bl    drain_bl   SAE       VDD        VDD      sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.35: inner node back to 90 % VDD 17 ns after SAE falls at ss
Xprecharge_blb   drain_blb  SAE       VDD        VDD      sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.35: as Xprecharge_bl

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* The set and reset pulses run from SAE, so they are dark while idle, and the
* drives sit under headers that SAE opens, to keep the low side of the latch
* from leaking.

* header enable
Xenable_n        enable_b   SAE       VSS        well     sky130_fd_pr__nfet_01v8_lvt w=2.8  l=0.4  as=0.812  ad=0.812  ps=6.18  pd=6.18  $ 2.8/0.4: opens both headers 1.4 ns after SAE at ss, before the core decides
Xenable_p        enable_b   SAE       VDD        VDD      sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 as=0.29   ad=0.29   ps=2.58  pd=2.58  $ 1/0.35: closes the headers 11 ns after SAE falls at ss, 0.42/0.5 takes 111 ns

* set and reset pulses
Xset_pulse_p     set        set_b     SAE        VDD      sky130_fd_pr__pfet_01v8_lvt w=2.8  l=0.35 as=0.812  ad=0.812  ps=6.18  pd=6.18  $ 2.8/0.35: pulse 1.9 ns after set_b at ss
Xset_pulse_n     set        set_b     VSS        VSS      sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.4: holds the pulse low between decisions
Xreset_pulse_p   reset      reset_b   SAE        VDD      sky130_fd_pr__pfet_01v8_lvt w=2.8  l=0.35 as=0.812  ad=0.812  ps=6.18  pd=6.18  $ 2.8/0.35: as Xset_pulse_p, equal loads on both outputs
Xreset_pulse_n   reset      reset_b   VSS        VSS      sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.4: as Xset_pulse_n

* drives under DT headers
Xset_head        set_top    enable_b  VDD        hwell    sky130_fd_pr__pfet_01v8_lvt w=2.8  l=0.5  as=0.812  ad=0.812  ps=6.18  pd=6.18   $ DT 2.8/0.5: Q up 12.7 ns after SAE at sf 0 C and 12.5 ns at ss (latch bench); plain 5.6/0.5 took 20.6 and 13.7 ns
Xset_drive       Q          set_b     set_top    VDD      sky130_fd_pr__pfet_01v8_lvt w=1.4  l=0.35 as=0.406  ad=0.406  ps=3.38  pd=3.38  $ 1.4/0.35: a DT drive on set_b gave 8.9 ns at sf 0 C but 14.8 ns at ss, from its n-well on the StrongARM output
Xreset_head      reset_top  enable_b  VDD        hwell    sky130_fd_pr__pfet_01v8_lvt w=2.8  l=0.5  as=0.812  ad=0.812  ps=6.18  pd=6.18   $ DT 2.8/0.5: as Xset_head
Xreset_drive     qb         reset_b   reset_top  VDD      sky130_fd_pr__pfet_01v8_lvt w=1.4  l=0.35 as=0.406  ad=0.406  ps=3.38  pd=3.38  $ 1.4/0.35: as Xset_drive
Xset_down        qb         set       VSS        VSS      sky130_fd_pr__nfet_01v8_lvt w=3.5  l=0.35 as=1.015  ad=1.015  ps=7.58  pd=7.58  $ 3.5/0.35: as Xreset_down
Xreset_down      Q          reset     VSS        VSS      sky130_fd_pr__nfet_01v8_lvt w=3.5  l=0.35 as=1.015  ad=1.015  ps=7.58  pd=7.58  $ 3.5/0.35: Q down 7.6 ns after SAE at sf 0 C and 13.0 ns at ss (latch bench); 6/0.35 slowed the set pulse

* keepers
Xkeep_q_p        Q          qb        VDD        VDD      sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.5 LVT: high Q within 1.1 mV of VDD from the next capture at sf 0 C (latch bench); 2/0.35 leaks 0.2 uA at ff 70 C
Xkeep_q_n        Q          qb        VSS        VSS      sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 as=0.29   ad=0.29   ps=2.58  pd=2.58  $ 1/0.35 LVT: low Q within 0.6 mV of VSS at fs 0 C, 5.7 mV at 0.42/0.5
Xkeep_qb_p       qb         Q         VDD        VDD      sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.5 LVT: as Xkeep_q_p
Xkeep_qb_n       qb         Q         VSS        VSS      sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 as=0.29   ad=0.29   ps=2.58  pd=2.58  $ 1/0.35 LVT: as Xkeep_q_n

* ------------------------------------------------------------------------------
* Wells, one column's share
* ------------------------------------------------------------------------------
* The junction cards are the kit's without their series resistance (see
* cells/junction_models.py), because the kit's cards make ngspice's transient
* draw microamps of false current near zero bias.
Xwell_feed       SAE        well      VSS        sky130_fd_pr__res_high_po w=0.35 l=40                                                     $ 44 kOhm: caps the forward well current
Dwell            well       VDD       patchwell_pw2dn area=24  pj=20                                                                     $ p-well, 6 x 4 um
Dwell_deep       VSS        VDD       patchwell_ps2dn area=80  pj=36                                                                     $ deep n-well, 10 x 8 um
Xheader_feed     enable_b   hwell     VSS        sky130_fd_pr__res_high_po w=0.35 l=40                                                     $ 44 kOhm: caps the headers' forward current
Dheader_well     VSS        hwell     patchwell_pd2nw area=8   pj=12                                                                     $ header n-well, 4 x 2 um

* ------------------------------------------------------------------------------
* Vertical bipolars
* ------------------------------------------------------------------------------
* Cards per um2 of emitter, from those of cell10t_wells (the kit's npn_05v5
* and pnp_05v5 at nominal process), with no junction capacitance because the
* MOS junctions and the diodes above carry it. Each area is the drawn n+ or p+
* of the nodes named, from the as and ad above.

* NPN, emitters in the p-well, collector the deep n-well
Qwell_vss        VDD        well      VSS        sense_amp_npn area=1.972                                                                $ Xtail and Xenable_n sources
Qwell_tail       VDD        well      tail       sense_amp_npn area=3.48                                                                 $ Xtail drain, input sources
Qwell_bl         VDD        well      drain_bl   sense_amp_npn area=1.45                                                                 $ Xinput_bl drain, Xcross_n_set source
Qwell_blb        VDD        well      drain_blb  sense_amp_npn area=1.45                                                                 $ as Qwell_bl
Qwell_set        VDD        well      set_b      sense_amp_npn area=0.29                                                                 $ Xcross_n_set drain
Qwell_reset      VDD        well      reset_b    sense_amp_npn area=0.29                                                                 $ Xcross_n_reset drain
Qwell_enable     VDD        well      enable_b   sense_amp_npn area=0.812                                                                $ Xenable_n drain

* PNP, emitters in the header n-well, collector the substrate
Qheader_vdd      VSS        hwell     VDD        sense_amp_pnp area=1.624                                                                $ header sources
Qheader_set      VSS        hwell     set_top    sense_amp_pnp area=0.812                                                                $ Xset_head drain
Qheader_reset    VSS        hwell     reset_top  sense_amp_pnp area=0.812                                                                $ Xreset_head drain

.model sense_amp_npn npn
+ is  = 4.009e-18   bf  = 38.69     nf  = 1.0394    vaf = 100
+ ise = 3.296e-16   ne  = 1.792     ikf = 8.380e-4
+ br  = 1           nr  = 0.8976    ikr = 3.680e-7
+ xti = 1.0713      eg  = 1.188     xtb = 0         tnom = 30

.model sense_amp_pnp pnp
+ is  = 3.022e-18   bf  = 18.41     nf  = 1.028     vaf = 152.06
+ ise = 2.050e-16   ne  = 1.6444    ikf = 7.135e-5
+ br  = 0.2675      nr  = 1         ikr = 9.283e-4  var = 4.3
+ xti = 1.1         eg  = 1.2       xtb = 2.2132    tnom = 30

.ends sense_amp

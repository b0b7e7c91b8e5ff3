* ------------------------------------------------------------------------------
* write_driver.sp    NMOS bitline write driver
* ------------------------------------------------------------------------------
* The pull-down NMOS sit in a p-well (net well) inside a deep n-well at VDD,
* fed from WDEN through 11 kOhm of poly, so a write forward-biases them by up
* to the full supply. That bias lies beyond the 0.3 V that the kit's models
* are fitted to. The 44 kOhm feed holds the current drawn from WDEN to
* 0.38 uA at tt and 2.1 uA at ff, 70 C (32 uA without it). The timing
* figures beside the devices were taken with the earlier 11 kOhm feed. With
* 44 kOhm the column bench writes a cell in 21.3 ns at ss and 16.3 ns at fs,
* counted from WWL as the write-time row counts it. While WDEN is low the p-well
* sits at 0 V and the devices are plain.
* The data inverter takes its supply from WDEN, so it is dark while idle
* whatever D holds. One enable device serves both sides, because only one
* side conducts in a write.
* When WDEN falls the p-well pulls the driven bitline about 0.16 V below VSS
* until the precharge opens half a tick later.

.subckt write_driver BL BLB D WDEN VDD VSS

* Data inverter on the WDEN rail
Xdata_p     data_b  D       WDEN    VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 as=0.58   ad=0.58   ps=4.58  pd=4.58  $ 2/0.35: BL to 10 % VDD in 5.7 ns at ss, 7.0 ns with 1/0.35
Xdata_n     data_b  D       VSS     VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.4: holds data_b low when D = 1

* Pull-downs, p-well fed from WDEN
Xdrive_bl   BL      data_b  common  well  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.35 as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 4/0.35: cell written in 19.0 ns at ss and 13.9 ns at fs, 20.8 ns at 2/0.35
Xdrive_blb  BLB     D       common  well  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.35 as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 4/0.35: as Xdrive_bl, cell written in 17.7 ns at ss
Xenable     common  WDEN    VSS     well  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.35 as=1.74   ad=1.74   ps=12.58 pd=12.58 $ 6/0.35: carries either side, BLB to 10 % VDD in 4.4 ns at ss

* Wells, one column's share
* The junction cards are those of sense_amp.sp.
Xwell_feed  WDEN    well    VSS   sky130_fd_pr__res_high_po w=0.35 l=40                                                        $ 44 kOhm: caps the forward well current
Dwell       well    VDD     patchwell_pw2dn area=16 pj=16                                                                      $ p-well, 4 x 4 um
Dwell_deep  VSS     VDD     patchwell_ps2dn area=60 pj=32                                                                      $ deep n-well, 10 x 6 um

.ends write_driver

* ------------------------------------------------------------------------------
* write_driver.sp    NMOS bitline write driver
* ------------------------------------------------------------------------------
* The NMOS sit in a p-well (net well) inside a deep n-well at VDD, fed from
* WDEN through 88 kOhm of poly, so a write forward-biases them by up to the
* full supply. That bias lies beyond the 0.3 V that the kit's models are
* fitted to. The feed holds the well current to 0.42 uA a column at tt, and
* 0.57 uA with 44 kOhm (split power run). While WDEN is low the p-well sits
* at 0 V and the devices are plain.
* Each bitline meets the driver only through an enable device on WDEN, so
* neither the data nor the drive's inner node reaches a bitline during a
* read. The data inverter takes its supply from WDEN, so it is dark while
* idle whatever D holds.
* When WDEN falls the p-well pulls the driven bitline about 0.16 V below VSS
* until the precharge opens half a tick later.

.subckt write_driver BL BLB D WDEN VDD VSS

* ------------------------------------------------------------------------------
* Data inverter on the WDEN rail
* ------------------------------------------------------------------------------
Xdata_p      data_b   D       WDEN    VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 as=0.58   ad=0.58   ps=4.58  pd=4.58  $ 2/0.35: BL to 10 % VDD in 5.7 ns at ss, 7.0 ns with 1/0.35
Xdata_n      data_b   D       VSS     VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ 0.42/0.4: holds data_b low when D = 1

* ------------------------------------------------------------------------------
* Pull-downs, p-well fed from WDEN
* ------------------------------------------------------------------------------
* The enable sits next to the bitline. With the drive next to it, D = 1
* during a read joined BLB to the drive's inner node and took 16 to 20 mV off
* BLB at ss.
Xenable_bl   BL       WDEN    tap_bl  well  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.35 as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 4/0.35: one a side, WDEN load 2.8 um2 of gate against 2.1 for the shared 6/0.35
Xdrive_bl    tap_bl   data_b  VSS     well  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.35 as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 4/0.35: cell written in 24.7 ns at ss and 18.6 ns at fs 0 C (column bench, extracted tile)
Xenable_blb  BLB      WDEN    tap_blb well  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.35 as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 4/0.35: as Xenable_bl
Xdrive_blb   tap_blb  D       VSS     well  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.35 as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 4/0.35: as Xdrive_bl

* ------------------------------------------------------------------------------
* Wells, one column's share
* ------------------------------------------------------------------------------
* The junction cards are those of sense_amp.sp.
Xwell_feed   WDEN     well    VSS     sky130_fd_pr__res_high_po w=0.35 l=80                                                    $ 88 kOhm: 0.42 uA a column at tt, 0.57 uA at 44 kOhm (split power run)
Dwell        well     VDD     patchwell_pw2dn area=16 pj=16                                                                  $ p-well, 4 x 4 um
Dwell_deep   VSS      VDD     patchwell_ps2dn area=60 pj=32                                                                  $ deep n-well, 10 x 6 um

* ------------------------------------------------------------------------------
* Vertical bipolars
* ------------------------------------------------------------------------------
* NPN with the p-well as base and the deep n-well as collector, card per um2
* of emitter as in sense_amp.sp. Each area is the n+ of the node named.
Qwell_vss    VDD      well    VSS     write_driver_npn area=2.32                                                              $ drive sources
Qwell_tap_bl VDD      well    tap_bl  write_driver_npn area=2.32                                                              $ Xenable_bl source, Xdrive_bl drain
Qwell_tap_blb VDD     well    tap_blb write_driver_npn area=2.32                                                              $ Xenable_blb source, Xdrive_blb drain
Qwell_bl     VDD      well    BL      write_driver_npn area=1.16                                                              $ Xenable_bl drain
Qwell_blb    VDD      well    BLB     write_driver_npn area=1.16                                                              $ Xenable_blb drain

.model write_driver_npn npn
+ is  = 4.009e-18   bf  = 38.69     nf  = 1.0394    vaf = 100
+ ise = 3.296e-16   ne  = 1.792     ikf = 8.380e-4
+ br  = 1           nr  = 0.8976    ikr = 3.680e-7
+ xti = 1.0713      eg  = 1.188     xtb = 0         tnom = 30

.ends write_driver

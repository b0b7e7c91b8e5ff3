* ------------------------------------------------------------------------------
* body_limited.sp    cells with limited forward body bias
* ------------------------------------------------------------------------------
* Typed out by benches/body_limited.py from cells/cell10t.sp, cells/write_driver.sp, cells/sense_amp.sp; regenerate it, never edit it.
* NMOS bodies at most 0.3 V above VSS, PMOS bodies at most 0.1 V below VDD.

.subckt cell10t_body_limited BL BLB WL WWL WWLB VDD VSS

* limited bodies
Blimit_WWLB_p WWLB_limited_p VDD V = max(V(WWLB) - V(VDD), -0.1)
Blimit_WWL_n WWL_limited_n VSS V = min(V(WWL) - V(VSS), 0.3)
Blimit_WL_n WL_limited_n VSS V = min(V(WL) - V(VSS), 0.3)

* devices
XMP1 Q QB VDD WWLB_limited_p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMP2 QB Q VDD WWLB_limited_p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN1 Q QB VSS WWL_limited_n sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMN2 QB Q VSS WWL_limited_n sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMN3 QMID WWL Q WWL_limited_n sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMN4 QBMID WWL QB WWL_limited_n sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMN5 BL WL QMID WL_limited_n sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMN6 BLB WL QBMID WL_limited_n sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMN7 QMID QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMN8 QBMID Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CW_Q_VSS Q VSS 1.20f
CW_QB_VSS QB VSS 1.16f
CW_Q_QB Q QB 0.43f
CW_Q_VDD Q VDD 0.25f
CW_QB_VDD QB VDD 0.25f
CW_Q_WWL Q WWL 0.15f
CW_QB_WWL QB WWL 0.15f
CW_Q_WWLB Q WWLB 0.14f
CW_QB_WWLB QB WWLB 0.17f
CW_Q_BL Q BL 0.08f
CW_QB_BLB QB BLB 0.08f
CW_Q_BLB Q BLB 0.06f
CW_QB_BL QB BL 0.06f
CW_Q_QMID Q QMID 0.36f
CW_QB_QBMID QB QBMID 0.36f
CW_Q_QBMID Q QBMID 0.06f
CW_QB_QMID QB QMID 0.06f
CW_QMID_QBMID QMID QBMID 0.33f
CW_QMID_BL QMID BL 0.17f
CW_QBMID_BLB QBMID BLB 0.17f
CW_QMID_WWL QMID WWL 0.16f
CW_QBMID_WWL QBMID WWL 0.16f
CW_QMID_WL QMID WL 0.13f
CW_QBMID_WL QBMID WL 0.13f
CW_QMID_VSS QMID VSS 0.16f
CW_QBMID_VSS QBMID VSS 0.16f
CW_QMID_VDD QMID VDD 0.08f
CW_QBMID_VDD QBMID VDD 0.08f
.ends cell10t_body_limited

.subckt write_driver_body_limited BL BLB D WDEN VDD VSS

* limited bodies
Blimit_well_n well_limited_n VSS V = min(V(well) - V(VSS), 0.3)

* devices
Xdata_p data_b D WDEN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xdata_n data_b D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xenable_bl BL WDEN tap_bl well_limited_n sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdrive_bl tap_bl data_b VSS well_limited_n sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xenable_blb BLB WDEN tap_blb well_limited_n sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdrive_blb tap_blb D VSS well_limited_n sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xwell_feed WDEN well VSS sky130_fd_pr__res_high_po w=0.35 l=80
Dwell well VDD patchwell_pw2dn area=16 pj=16
Dwell_deep VSS VDD patchwell_ps2dn area=60 pj=32
Qwell_vss VDD well VSS write_driver_npn area=2.32
Qwell_tap_bl VDD well tap_bl write_driver_npn area=2.32
Qwell_tap_blb VDD well tap_blb write_driver_npn area=2.32
Qwell_bl VDD well BL write_driver_npn area=1.16
Qwell_blb VDD well BLB write_driver_npn area=1.16
.model write_driver_npn npn is=4.009e-18 bf=38.69 nf=1.0394 vaf=100 ise=3.296e-16 ne=1.792 ikf=8.380e-4 br=1 nr=0.8976 ikr=3.680e-7 xti=1.0713 eg=1.188 xtb=0 tnom=30
.ends write_driver_body_limited

.subckt sense_amp_body_limited BL BLB SAE Q VDD VSS

* limited bodies
Blimit_well_n well_limited_n VSS V = min(V(well) - V(VSS), 0.3)
Blimit_hwell_p hwell_limited_p VDD V = max(V(hwell) - V(VDD), -0.1)

* devices
Xtail tail SAE VSS well_limited_n sky130_fd_pr__nfet_01v8_lvt w=4 l=0.4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xinput_bl drain_bl BL tail well_limited_n sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xinput_blb drain_blb BLB tail well_limited_n sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xcross_n_set set_b reset_b drain_bl well_limited_n sky130_fd_pr__nfet_01v8_lvt w=1 l=0.4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xcross_n_reset reset_b set_b drain_blb well_limited_n sky130_fd_pr__nfet_01v8_lvt w=1 l=0.4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xcross_p_set set_b reset_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xcross_p_reset reset_b set_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xprecharge_set set_b SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xprecharge_reset reset_b SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xprecharge_bl drain_bl SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xprecharge_blb drain_blb SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xenable_n enable_b SAE VSS well_limited_n sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.4 as=0.812 ad=0.812 ps=6.18 pd=6.18
Xenable_p enable_b SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xset_pulse_p set set_b SAE VDD sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 as=0.812 ad=0.812 ps=6.18 pd=6.18
Xset_pulse_n set set_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xreset_pulse_p reset reset_b SAE VDD sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 as=0.812 ad=0.812 ps=6.18 pd=6.18
Xreset_pulse_n reset reset_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xset_head set_top enable_b VDD hwell_limited_p sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.5 as=0.812 ad=0.812 ps=6.18 pd=6.18
Xset_drive Q set_b set_top VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
Xreset_head reset_top enable_b VDD hwell_limited_p sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.5 as=0.812 ad=0.812 ps=6.18 pd=6.18
Xreset_drive qb reset_b reset_top VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
Xset_down qb set VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58
Xreset_down Q reset VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58
Xkeep_q_p Q qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xkeep_q_n Q qb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xkeep_qb_p qb Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xkeep_qb_n qb Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xwell_feed SAE well VSS sky130_fd_pr__res_high_po w=0.35 l=40
Dwell well VDD patchwell_pw2dn area=24 pj=20
Dwell_deep VSS VDD patchwell_ps2dn area=80 pj=36
Xheader_feed enable_b hwell VSS sky130_fd_pr__res_high_po w=0.35 l=40
Dheader_well VSS hwell patchwell_pd2nw area=8 pj=12
Qwell_vss VDD well VSS sense_amp_npn area=1.972
Qwell_tail VDD well tail sense_amp_npn area=3.48
Qwell_bl VDD well drain_bl sense_amp_npn area=1.45
Qwell_blb VDD well drain_blb sense_amp_npn area=1.45
Qwell_set VDD well set_b sense_amp_npn area=0.29
Qwell_reset VDD well reset_b sense_amp_npn area=0.29
Qwell_enable VDD well enable_b sense_amp_npn area=0.812
Qheader_vdd VSS hwell VDD sense_amp_pnp area=1.624
Qheader_set VSS hwell set_top sense_amp_pnp area=0.812
Qheader_reset VSS hwell reset_top sense_amp_pnp area=0.812
.model sense_amp_npn npn is=4.009e-18 bf=38.69 nf=1.0394 vaf=100 ise=3.296e-16 ne=1.792 ikf=8.380e-4 br=1 nr=0.8976 ikr=3.680e-7 xti=1.0713 eg=1.188 xtb=0 tnom=30
.model sense_amp_pnp pnp is=3.022e-18 bf=18.41 nf=1.028 vaf=152.06 ise=2.050e-16 ne=1.6444 ikf=7.135e-5 br=0.2675 nr=1 ikr=9.283e-4 var=4.3 xti=1.1 eg=1.2 xtb=2.2132 tnom=30
.ends sense_amp_body_limited

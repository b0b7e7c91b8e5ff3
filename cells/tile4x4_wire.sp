* ------------------------------------------------------------------------------
* tile4x4_wire.sp    flat 4 x 4 cells with their wire
* ------------------------------------------------------------------------------
* Typed out by cells/gen_array.py; regenerate it, never edit it.
* The LVS view (tile4x4.sp) with the wire of cell10t's inner nodes, the
* lines' wire and Magic's well area capacitance, for benches that simulate
* the schematic tile in place of its extraction.

.subckt tile4x4 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WL0 WL1 WL2 WL3 WWL0 WWL1
+ WWL2 WWL3 WWLB0 WWLB1 WWLB2 WWLB3 VDD VSS

* row 0, column 0
XR0C0_MP1 R0C0_Q R0C0_QB VDD WWLB0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR0C0_MP2 R0C0_QB R0C0_Q VDD WWLB0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR0C0_MN1 R0C0_Q R0C0_QB VSS WWL0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR0C0_MN2 R0C0_QB R0C0_Q VSS WWL0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR0C0_MN3 R0C0_QMID WWL0 R0C0_Q WWL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C0_MN4 R0C0_QBMID WWL0 R0C0_QB WWL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C0_MN5 BL0 WL0 R0C0_QMID WL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C0_MN6 BLB0 WL0 R0C0_QBMID WL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C0_MN7 R0C0_QMID R0C0_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C0_MN8 R0C0_QBMID R0C0_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR0C0_W_Q_VSS R0C0_Q VSS 1.20f
CR0C0_W_QB_VSS R0C0_QB VSS 1.16f
CR0C0_W_Q_QB R0C0_Q R0C0_QB 0.43f
CR0C0_W_Q_VDD R0C0_Q VDD 0.25f
CR0C0_W_QB_VDD R0C0_QB VDD 0.25f
CR0C0_W_Q_WWL R0C0_Q WWL0 0.15f
CR0C0_W_QB_WWL R0C0_QB WWL0 0.15f
CR0C0_W_Q_WWLB R0C0_Q WWLB0 0.14f
CR0C0_W_QB_WWLB R0C0_QB WWLB0 0.17f
CR0C0_W_Q_BL R0C0_Q BL0 0.08f
CR0C0_W_QB_BLB R0C0_QB BLB0 0.08f
CR0C0_W_Q_BLB R0C0_Q BLB0 0.06f
CR0C0_W_QB_BL R0C0_QB BL0 0.06f
CR0C0_W_Q_QMID R0C0_Q R0C0_QMID 0.36f
CR0C0_W_QB_QBMID R0C0_QB R0C0_QBMID 0.36f
CR0C0_W_Q_QBMID R0C0_Q R0C0_QBMID 0.06f
CR0C0_W_QB_QMID R0C0_QB R0C0_QMID 0.06f
CR0C0_W_QMID_QBMID R0C0_QMID R0C0_QBMID 0.33f
CR0C0_W_QMID_BL R0C0_QMID BL0 0.17f
CR0C0_W_QBMID_BLB R0C0_QBMID BLB0 0.17f
CR0C0_W_QMID_WWL R0C0_QMID WWL0 0.16f
CR0C0_W_QBMID_WWL R0C0_QBMID WWL0 0.16f
CR0C0_W_QMID_WL R0C0_QMID WL0 0.13f
CR0C0_W_QBMID_WL R0C0_QBMID WL0 0.13f
CR0C0_W_QMID_VSS R0C0_QMID VSS 0.16f
CR0C0_W_QBMID_VSS R0C0_QBMID VSS 0.16f
CR0C0_W_QMID_VDD R0C0_QMID VDD 0.08f
CR0C0_W_QBMID_VDD R0C0_QBMID VDD 0.08f

* row 0, column 1
XR0C1_MP1 R0C1_Q R0C1_QB VDD WWLB0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR0C1_MP2 R0C1_QB R0C1_Q VDD WWLB0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR0C1_MN1 R0C1_Q R0C1_QB VSS WWL0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR0C1_MN2 R0C1_QB R0C1_Q VSS WWL0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR0C1_MN3 R0C1_QMID WWL0 R0C1_Q WWL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C1_MN4 R0C1_QBMID WWL0 R0C1_QB WWL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C1_MN5 BL1 WL0 R0C1_QMID WL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C1_MN6 BLB1 WL0 R0C1_QBMID WL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C1_MN7 R0C1_QMID R0C1_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C1_MN8 R0C1_QBMID R0C1_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR0C1_W_Q_VSS R0C1_Q VSS 1.20f
CR0C1_W_QB_VSS R0C1_QB VSS 1.16f
CR0C1_W_Q_QB R0C1_Q R0C1_QB 0.43f
CR0C1_W_Q_VDD R0C1_Q VDD 0.25f
CR0C1_W_QB_VDD R0C1_QB VDD 0.25f
CR0C1_W_Q_WWL R0C1_Q WWL0 0.15f
CR0C1_W_QB_WWL R0C1_QB WWL0 0.15f
CR0C1_W_Q_WWLB R0C1_Q WWLB0 0.14f
CR0C1_W_QB_WWLB R0C1_QB WWLB0 0.17f
CR0C1_W_Q_BL R0C1_Q BL1 0.08f
CR0C1_W_QB_BLB R0C1_QB BLB1 0.08f
CR0C1_W_Q_BLB R0C1_Q BLB1 0.06f
CR0C1_W_QB_BL R0C1_QB BL1 0.06f
CR0C1_W_Q_QMID R0C1_Q R0C1_QMID 0.36f
CR0C1_W_QB_QBMID R0C1_QB R0C1_QBMID 0.36f
CR0C1_W_Q_QBMID R0C1_Q R0C1_QBMID 0.06f
CR0C1_W_QB_QMID R0C1_QB R0C1_QMID 0.06f
CR0C1_W_QMID_QBMID R0C1_QMID R0C1_QBMID 0.33f
CR0C1_W_QMID_BL R0C1_QMID BL1 0.17f
CR0C1_W_QBMID_BLB R0C1_QBMID BLB1 0.17f
CR0C1_W_QMID_WWL R0C1_QMID WWL0 0.16f
CR0C1_W_QBMID_WWL R0C1_QBMID WWL0 0.16f
CR0C1_W_QMID_WL R0C1_QMID WL0 0.13f
CR0C1_W_QBMID_WL R0C1_QBMID WL0 0.13f
CR0C1_W_QMID_VSS R0C1_QMID VSS 0.16f
CR0C1_W_QBMID_VSS R0C1_QBMID VSS 0.16f
CR0C1_W_QMID_VDD R0C1_QMID VDD 0.08f
CR0C1_W_QBMID_VDD R0C1_QBMID VDD 0.08f

* row 0, column 2
XR0C2_MP1 R0C2_Q R0C2_QB VDD WWLB0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR0C2_MP2 R0C2_QB R0C2_Q VDD WWLB0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR0C2_MN1 R0C2_Q R0C2_QB VSS WWL0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR0C2_MN2 R0C2_QB R0C2_Q VSS WWL0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR0C2_MN3 R0C2_QMID WWL0 R0C2_Q WWL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C2_MN4 R0C2_QBMID WWL0 R0C2_QB WWL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C2_MN5 BL2 WL0 R0C2_QMID WL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C2_MN6 BLB2 WL0 R0C2_QBMID WL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C2_MN7 R0C2_QMID R0C2_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C2_MN8 R0C2_QBMID R0C2_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR0C2_W_Q_VSS R0C2_Q VSS 1.20f
CR0C2_W_QB_VSS R0C2_QB VSS 1.16f
CR0C2_W_Q_QB R0C2_Q R0C2_QB 0.43f
CR0C2_W_Q_VDD R0C2_Q VDD 0.25f
CR0C2_W_QB_VDD R0C2_QB VDD 0.25f
CR0C2_W_Q_WWL R0C2_Q WWL0 0.15f
CR0C2_W_QB_WWL R0C2_QB WWL0 0.15f
CR0C2_W_Q_WWLB R0C2_Q WWLB0 0.14f
CR0C2_W_QB_WWLB R0C2_QB WWLB0 0.17f
CR0C2_W_Q_BL R0C2_Q BL2 0.08f
CR0C2_W_QB_BLB R0C2_QB BLB2 0.08f
CR0C2_W_Q_BLB R0C2_Q BLB2 0.06f
CR0C2_W_QB_BL R0C2_QB BL2 0.06f
CR0C2_W_Q_QMID R0C2_Q R0C2_QMID 0.36f
CR0C2_W_QB_QBMID R0C2_QB R0C2_QBMID 0.36f
CR0C2_W_Q_QBMID R0C2_Q R0C2_QBMID 0.06f
CR0C2_W_QB_QMID R0C2_QB R0C2_QMID 0.06f
CR0C2_W_QMID_QBMID R0C2_QMID R0C2_QBMID 0.33f
CR0C2_W_QMID_BL R0C2_QMID BL2 0.17f
CR0C2_W_QBMID_BLB R0C2_QBMID BLB2 0.17f
CR0C2_W_QMID_WWL R0C2_QMID WWL0 0.16f
CR0C2_W_QBMID_WWL R0C2_QBMID WWL0 0.16f
CR0C2_W_QMID_WL R0C2_QMID WL0 0.13f
CR0C2_W_QBMID_WL R0C2_QBMID WL0 0.13f
CR0C2_W_QMID_VSS R0C2_QMID VSS 0.16f
CR0C2_W_QBMID_VSS R0C2_QBMID VSS 0.16f
CR0C2_W_QMID_VDD R0C2_QMID VDD 0.08f
CR0C2_W_QBMID_VDD R0C2_QBMID VDD 0.08f

* row 0, column 3
XR0C3_MP1 R0C3_Q R0C3_QB VDD WWLB0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR0C3_MP2 R0C3_QB R0C3_Q VDD WWLB0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR0C3_MN1 R0C3_Q R0C3_QB VSS WWL0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR0C3_MN2 R0C3_QB R0C3_Q VSS WWL0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR0C3_MN3 R0C3_QMID WWL0 R0C3_Q WWL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C3_MN4 R0C3_QBMID WWL0 R0C3_QB WWL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C3_MN5 BL3 WL0 R0C3_QMID WL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C3_MN6 BLB3 WL0 R0C3_QBMID WL0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C3_MN7 R0C3_QMID R0C3_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR0C3_MN8 R0C3_QBMID R0C3_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR0C3_W_Q_VSS R0C3_Q VSS 1.20f
CR0C3_W_QB_VSS R0C3_QB VSS 1.16f
CR0C3_W_Q_QB R0C3_Q R0C3_QB 0.43f
CR0C3_W_Q_VDD R0C3_Q VDD 0.25f
CR0C3_W_QB_VDD R0C3_QB VDD 0.25f
CR0C3_W_Q_WWL R0C3_Q WWL0 0.15f
CR0C3_W_QB_WWL R0C3_QB WWL0 0.15f
CR0C3_W_Q_WWLB R0C3_Q WWLB0 0.14f
CR0C3_W_QB_WWLB R0C3_QB WWLB0 0.17f
CR0C3_W_Q_BL R0C3_Q BL3 0.08f
CR0C3_W_QB_BLB R0C3_QB BLB3 0.08f
CR0C3_W_Q_BLB R0C3_Q BLB3 0.06f
CR0C3_W_QB_BL R0C3_QB BL3 0.06f
CR0C3_W_Q_QMID R0C3_Q R0C3_QMID 0.36f
CR0C3_W_QB_QBMID R0C3_QB R0C3_QBMID 0.36f
CR0C3_W_Q_QBMID R0C3_Q R0C3_QBMID 0.06f
CR0C3_W_QB_QMID R0C3_QB R0C3_QMID 0.06f
CR0C3_W_QMID_QBMID R0C3_QMID R0C3_QBMID 0.33f
CR0C3_W_QMID_BL R0C3_QMID BL3 0.17f
CR0C3_W_QBMID_BLB R0C3_QBMID BLB3 0.17f
CR0C3_W_QMID_WWL R0C3_QMID WWL0 0.16f
CR0C3_W_QBMID_WWL R0C3_QBMID WWL0 0.16f
CR0C3_W_QMID_WL R0C3_QMID WL0 0.13f
CR0C3_W_QBMID_WL R0C3_QBMID WL0 0.13f
CR0C3_W_QMID_VSS R0C3_QMID VSS 0.16f
CR0C3_W_QBMID_VSS R0C3_QBMID VSS 0.16f
CR0C3_W_QMID_VDD R0C3_QMID VDD 0.08f
CR0C3_W_QBMID_VDD R0C3_QBMID VDD 0.08f

* row 1, column 0
XR1C0_MP1 R1C0_Q R1C0_QB VDD WWLB1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR1C0_MP2 R1C0_QB R1C0_Q VDD WWLB1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR1C0_MN1 R1C0_Q R1C0_QB VSS WWL1 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR1C0_MN2 R1C0_QB R1C0_Q VSS WWL1 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR1C0_MN3 R1C0_QMID WWL1 R1C0_Q WWL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C0_MN4 R1C0_QBMID WWL1 R1C0_QB WWL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C0_MN5 BL0 WL1 R1C0_QMID WL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C0_MN6 BLB0 WL1 R1C0_QBMID WL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C0_MN7 R1C0_QMID R1C0_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C0_MN8 R1C0_QBMID R1C0_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR1C0_W_Q_VSS R1C0_Q VSS 1.20f
CR1C0_W_QB_VSS R1C0_QB VSS 1.16f
CR1C0_W_Q_QB R1C0_Q R1C0_QB 0.43f
CR1C0_W_Q_VDD R1C0_Q VDD 0.25f
CR1C0_W_QB_VDD R1C0_QB VDD 0.25f
CR1C0_W_Q_WWL R1C0_Q WWL1 0.15f
CR1C0_W_QB_WWL R1C0_QB WWL1 0.15f
CR1C0_W_Q_WWLB R1C0_Q WWLB1 0.14f
CR1C0_W_QB_WWLB R1C0_QB WWLB1 0.17f
CR1C0_W_Q_BL R1C0_Q BL0 0.08f
CR1C0_W_QB_BLB R1C0_QB BLB0 0.08f
CR1C0_W_Q_BLB R1C0_Q BLB0 0.06f
CR1C0_W_QB_BL R1C0_QB BL0 0.06f
CR1C0_W_Q_QMID R1C0_Q R1C0_QMID 0.36f
CR1C0_W_QB_QBMID R1C0_QB R1C0_QBMID 0.36f
CR1C0_W_Q_QBMID R1C0_Q R1C0_QBMID 0.06f
CR1C0_W_QB_QMID R1C0_QB R1C0_QMID 0.06f
CR1C0_W_QMID_QBMID R1C0_QMID R1C0_QBMID 0.33f
CR1C0_W_QMID_BL R1C0_QMID BL0 0.17f
CR1C0_W_QBMID_BLB R1C0_QBMID BLB0 0.17f
CR1C0_W_QMID_WWL R1C0_QMID WWL1 0.16f
CR1C0_W_QBMID_WWL R1C0_QBMID WWL1 0.16f
CR1C0_W_QMID_WL R1C0_QMID WL1 0.13f
CR1C0_W_QBMID_WL R1C0_QBMID WL1 0.13f
CR1C0_W_QMID_VSS R1C0_QMID VSS 0.16f
CR1C0_W_QBMID_VSS R1C0_QBMID VSS 0.16f
CR1C0_W_QMID_VDD R1C0_QMID VDD 0.08f
CR1C0_W_QBMID_VDD R1C0_QBMID VDD 0.08f

* row 1, column 1
XR1C1_MP1 R1C1_Q R1C1_QB VDD WWLB1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR1C1_MP2 R1C1_QB R1C1_Q VDD WWLB1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR1C1_MN1 R1C1_Q R1C1_QB VSS WWL1 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR1C1_MN2 R1C1_QB R1C1_Q VSS WWL1 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR1C1_MN3 R1C1_QMID WWL1 R1C1_Q WWL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C1_MN4 R1C1_QBMID WWL1 R1C1_QB WWL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C1_MN5 BL1 WL1 R1C1_QMID WL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C1_MN6 BLB1 WL1 R1C1_QBMID WL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C1_MN7 R1C1_QMID R1C1_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C1_MN8 R1C1_QBMID R1C1_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR1C1_W_Q_VSS R1C1_Q VSS 1.20f
CR1C1_W_QB_VSS R1C1_QB VSS 1.16f
CR1C1_W_Q_QB R1C1_Q R1C1_QB 0.43f
CR1C1_W_Q_VDD R1C1_Q VDD 0.25f
CR1C1_W_QB_VDD R1C1_QB VDD 0.25f
CR1C1_W_Q_WWL R1C1_Q WWL1 0.15f
CR1C1_W_QB_WWL R1C1_QB WWL1 0.15f
CR1C1_W_Q_WWLB R1C1_Q WWLB1 0.14f
CR1C1_W_QB_WWLB R1C1_QB WWLB1 0.17f
CR1C1_W_Q_BL R1C1_Q BL1 0.08f
CR1C1_W_QB_BLB R1C1_QB BLB1 0.08f
CR1C1_W_Q_BLB R1C1_Q BLB1 0.06f
CR1C1_W_QB_BL R1C1_QB BL1 0.06f
CR1C1_W_Q_QMID R1C1_Q R1C1_QMID 0.36f
CR1C1_W_QB_QBMID R1C1_QB R1C1_QBMID 0.36f
CR1C1_W_Q_QBMID R1C1_Q R1C1_QBMID 0.06f
CR1C1_W_QB_QMID R1C1_QB R1C1_QMID 0.06f
CR1C1_W_QMID_QBMID R1C1_QMID R1C1_QBMID 0.33f
CR1C1_W_QMID_BL R1C1_QMID BL1 0.17f
CR1C1_W_QBMID_BLB R1C1_QBMID BLB1 0.17f
CR1C1_W_QMID_WWL R1C1_QMID WWL1 0.16f
CR1C1_W_QBMID_WWL R1C1_QBMID WWL1 0.16f
CR1C1_W_QMID_WL R1C1_QMID WL1 0.13f
CR1C1_W_QBMID_WL R1C1_QBMID WL1 0.13f
CR1C1_W_QMID_VSS R1C1_QMID VSS 0.16f
CR1C1_W_QBMID_VSS R1C1_QBMID VSS 0.16f
CR1C1_W_QMID_VDD R1C1_QMID VDD 0.08f
CR1C1_W_QBMID_VDD R1C1_QBMID VDD 0.08f

* row 1, column 2
XR1C2_MP1 R1C2_Q R1C2_QB VDD WWLB1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR1C2_MP2 R1C2_QB R1C2_Q VDD WWLB1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR1C2_MN1 R1C2_Q R1C2_QB VSS WWL1 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR1C2_MN2 R1C2_QB R1C2_Q VSS WWL1 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR1C2_MN3 R1C2_QMID WWL1 R1C2_Q WWL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C2_MN4 R1C2_QBMID WWL1 R1C2_QB WWL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C2_MN5 BL2 WL1 R1C2_QMID WL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C2_MN6 BLB2 WL1 R1C2_QBMID WL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C2_MN7 R1C2_QMID R1C2_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C2_MN8 R1C2_QBMID R1C2_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR1C2_W_Q_VSS R1C2_Q VSS 1.20f
CR1C2_W_QB_VSS R1C2_QB VSS 1.16f
CR1C2_W_Q_QB R1C2_Q R1C2_QB 0.43f
CR1C2_W_Q_VDD R1C2_Q VDD 0.25f
CR1C2_W_QB_VDD R1C2_QB VDD 0.25f
CR1C2_W_Q_WWL R1C2_Q WWL1 0.15f
CR1C2_W_QB_WWL R1C2_QB WWL1 0.15f
CR1C2_W_Q_WWLB R1C2_Q WWLB1 0.14f
CR1C2_W_QB_WWLB R1C2_QB WWLB1 0.17f
CR1C2_W_Q_BL R1C2_Q BL2 0.08f
CR1C2_W_QB_BLB R1C2_QB BLB2 0.08f
CR1C2_W_Q_BLB R1C2_Q BLB2 0.06f
CR1C2_W_QB_BL R1C2_QB BL2 0.06f
CR1C2_W_Q_QMID R1C2_Q R1C2_QMID 0.36f
CR1C2_W_QB_QBMID R1C2_QB R1C2_QBMID 0.36f
CR1C2_W_Q_QBMID R1C2_Q R1C2_QBMID 0.06f
CR1C2_W_QB_QMID R1C2_QB R1C2_QMID 0.06f
CR1C2_W_QMID_QBMID R1C2_QMID R1C2_QBMID 0.33f
CR1C2_W_QMID_BL R1C2_QMID BL2 0.17f
CR1C2_W_QBMID_BLB R1C2_QBMID BLB2 0.17f
CR1C2_W_QMID_WWL R1C2_QMID WWL1 0.16f
CR1C2_W_QBMID_WWL R1C2_QBMID WWL1 0.16f
CR1C2_W_QMID_WL R1C2_QMID WL1 0.13f
CR1C2_W_QBMID_WL R1C2_QBMID WL1 0.13f
CR1C2_W_QMID_VSS R1C2_QMID VSS 0.16f
CR1C2_W_QBMID_VSS R1C2_QBMID VSS 0.16f
CR1C2_W_QMID_VDD R1C2_QMID VDD 0.08f
CR1C2_W_QBMID_VDD R1C2_QBMID VDD 0.08f

* row 1, column 3
XR1C3_MP1 R1C3_Q R1C3_QB VDD WWLB1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR1C3_MP2 R1C3_QB R1C3_Q VDD WWLB1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR1C3_MN1 R1C3_Q R1C3_QB VSS WWL1 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR1C3_MN2 R1C3_QB R1C3_Q VSS WWL1 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR1C3_MN3 R1C3_QMID WWL1 R1C3_Q WWL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C3_MN4 R1C3_QBMID WWL1 R1C3_QB WWL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C3_MN5 BL3 WL1 R1C3_QMID WL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C3_MN6 BLB3 WL1 R1C3_QBMID WL1 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C3_MN7 R1C3_QMID R1C3_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR1C3_MN8 R1C3_QBMID R1C3_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR1C3_W_Q_VSS R1C3_Q VSS 1.20f
CR1C3_W_QB_VSS R1C3_QB VSS 1.16f
CR1C3_W_Q_QB R1C3_Q R1C3_QB 0.43f
CR1C3_W_Q_VDD R1C3_Q VDD 0.25f
CR1C3_W_QB_VDD R1C3_QB VDD 0.25f
CR1C3_W_Q_WWL R1C3_Q WWL1 0.15f
CR1C3_W_QB_WWL R1C3_QB WWL1 0.15f
CR1C3_W_Q_WWLB R1C3_Q WWLB1 0.14f
CR1C3_W_QB_WWLB R1C3_QB WWLB1 0.17f
CR1C3_W_Q_BL R1C3_Q BL3 0.08f
CR1C3_W_QB_BLB R1C3_QB BLB3 0.08f
CR1C3_W_Q_BLB R1C3_Q BLB3 0.06f
CR1C3_W_QB_BL R1C3_QB BL3 0.06f
CR1C3_W_Q_QMID R1C3_Q R1C3_QMID 0.36f
CR1C3_W_QB_QBMID R1C3_QB R1C3_QBMID 0.36f
CR1C3_W_Q_QBMID R1C3_Q R1C3_QBMID 0.06f
CR1C3_W_QB_QMID R1C3_QB R1C3_QMID 0.06f
CR1C3_W_QMID_QBMID R1C3_QMID R1C3_QBMID 0.33f
CR1C3_W_QMID_BL R1C3_QMID BL3 0.17f
CR1C3_W_QBMID_BLB R1C3_QBMID BLB3 0.17f
CR1C3_W_QMID_WWL R1C3_QMID WWL1 0.16f
CR1C3_W_QBMID_WWL R1C3_QBMID WWL1 0.16f
CR1C3_W_QMID_WL R1C3_QMID WL1 0.13f
CR1C3_W_QBMID_WL R1C3_QBMID WL1 0.13f
CR1C3_W_QMID_VSS R1C3_QMID VSS 0.16f
CR1C3_W_QBMID_VSS R1C3_QBMID VSS 0.16f
CR1C3_W_QMID_VDD R1C3_QMID VDD 0.08f
CR1C3_W_QBMID_VDD R1C3_QBMID VDD 0.08f

* row 2, column 0
XR2C0_MP1 R2C0_Q R2C0_QB VDD WWLB2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR2C0_MP2 R2C0_QB R2C0_Q VDD WWLB2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR2C0_MN1 R2C0_Q R2C0_QB VSS WWL2 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR2C0_MN2 R2C0_QB R2C0_Q VSS WWL2 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR2C0_MN3 R2C0_QMID WWL2 R2C0_Q WWL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C0_MN4 R2C0_QBMID WWL2 R2C0_QB WWL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C0_MN5 BL0 WL2 R2C0_QMID WL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C0_MN6 BLB0 WL2 R2C0_QBMID WL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C0_MN7 R2C0_QMID R2C0_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C0_MN8 R2C0_QBMID R2C0_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR2C0_W_Q_VSS R2C0_Q VSS 1.20f
CR2C0_W_QB_VSS R2C0_QB VSS 1.16f
CR2C0_W_Q_QB R2C0_Q R2C0_QB 0.43f
CR2C0_W_Q_VDD R2C0_Q VDD 0.25f
CR2C0_W_QB_VDD R2C0_QB VDD 0.25f
CR2C0_W_Q_WWL R2C0_Q WWL2 0.15f
CR2C0_W_QB_WWL R2C0_QB WWL2 0.15f
CR2C0_W_Q_WWLB R2C0_Q WWLB2 0.14f
CR2C0_W_QB_WWLB R2C0_QB WWLB2 0.17f
CR2C0_W_Q_BL R2C0_Q BL0 0.08f
CR2C0_W_QB_BLB R2C0_QB BLB0 0.08f
CR2C0_W_Q_BLB R2C0_Q BLB0 0.06f
CR2C0_W_QB_BL R2C0_QB BL0 0.06f
CR2C0_W_Q_QMID R2C0_Q R2C0_QMID 0.36f
CR2C0_W_QB_QBMID R2C0_QB R2C0_QBMID 0.36f
CR2C0_W_Q_QBMID R2C0_Q R2C0_QBMID 0.06f
CR2C0_W_QB_QMID R2C0_QB R2C0_QMID 0.06f
CR2C0_W_QMID_QBMID R2C0_QMID R2C0_QBMID 0.33f
CR2C0_W_QMID_BL R2C0_QMID BL0 0.17f
CR2C0_W_QBMID_BLB R2C0_QBMID BLB0 0.17f
CR2C0_W_QMID_WWL R2C0_QMID WWL2 0.16f
CR2C0_W_QBMID_WWL R2C0_QBMID WWL2 0.16f
CR2C0_W_QMID_WL R2C0_QMID WL2 0.13f
CR2C0_W_QBMID_WL R2C0_QBMID WL2 0.13f
CR2C0_W_QMID_VSS R2C0_QMID VSS 0.16f
CR2C0_W_QBMID_VSS R2C0_QBMID VSS 0.16f
CR2C0_W_QMID_VDD R2C0_QMID VDD 0.08f
CR2C0_W_QBMID_VDD R2C0_QBMID VDD 0.08f

* row 2, column 1
XR2C1_MP1 R2C1_Q R2C1_QB VDD WWLB2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR2C1_MP2 R2C1_QB R2C1_Q VDD WWLB2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR2C1_MN1 R2C1_Q R2C1_QB VSS WWL2 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR2C1_MN2 R2C1_QB R2C1_Q VSS WWL2 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR2C1_MN3 R2C1_QMID WWL2 R2C1_Q WWL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C1_MN4 R2C1_QBMID WWL2 R2C1_QB WWL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C1_MN5 BL1 WL2 R2C1_QMID WL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C1_MN6 BLB1 WL2 R2C1_QBMID WL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C1_MN7 R2C1_QMID R2C1_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C1_MN8 R2C1_QBMID R2C1_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR2C1_W_Q_VSS R2C1_Q VSS 1.20f
CR2C1_W_QB_VSS R2C1_QB VSS 1.16f
CR2C1_W_Q_QB R2C1_Q R2C1_QB 0.43f
CR2C1_W_Q_VDD R2C1_Q VDD 0.25f
CR2C1_W_QB_VDD R2C1_QB VDD 0.25f
CR2C1_W_Q_WWL R2C1_Q WWL2 0.15f
CR2C1_W_QB_WWL R2C1_QB WWL2 0.15f
CR2C1_W_Q_WWLB R2C1_Q WWLB2 0.14f
CR2C1_W_QB_WWLB R2C1_QB WWLB2 0.17f
CR2C1_W_Q_BL R2C1_Q BL1 0.08f
CR2C1_W_QB_BLB R2C1_QB BLB1 0.08f
CR2C1_W_Q_BLB R2C1_Q BLB1 0.06f
CR2C1_W_QB_BL R2C1_QB BL1 0.06f
CR2C1_W_Q_QMID R2C1_Q R2C1_QMID 0.36f
CR2C1_W_QB_QBMID R2C1_QB R2C1_QBMID 0.36f
CR2C1_W_Q_QBMID R2C1_Q R2C1_QBMID 0.06f
CR2C1_W_QB_QMID R2C1_QB R2C1_QMID 0.06f
CR2C1_W_QMID_QBMID R2C1_QMID R2C1_QBMID 0.33f
CR2C1_W_QMID_BL R2C1_QMID BL1 0.17f
CR2C1_W_QBMID_BLB R2C1_QBMID BLB1 0.17f
CR2C1_W_QMID_WWL R2C1_QMID WWL2 0.16f
CR2C1_W_QBMID_WWL R2C1_QBMID WWL2 0.16f
CR2C1_W_QMID_WL R2C1_QMID WL2 0.13f
CR2C1_W_QBMID_WL R2C1_QBMID WL2 0.13f
CR2C1_W_QMID_VSS R2C1_QMID VSS 0.16f
CR2C1_W_QBMID_VSS R2C1_QBMID VSS 0.16f
CR2C1_W_QMID_VDD R2C1_QMID VDD 0.08f
CR2C1_W_QBMID_VDD R2C1_QBMID VDD 0.08f

* row 2, column 2
XR2C2_MP1 R2C2_Q R2C2_QB VDD WWLB2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR2C2_MP2 R2C2_QB R2C2_Q VDD WWLB2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR2C2_MN1 R2C2_Q R2C2_QB VSS WWL2 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR2C2_MN2 R2C2_QB R2C2_Q VSS WWL2 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR2C2_MN3 R2C2_QMID WWL2 R2C2_Q WWL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C2_MN4 R2C2_QBMID WWL2 R2C2_QB WWL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C2_MN5 BL2 WL2 R2C2_QMID WL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C2_MN6 BLB2 WL2 R2C2_QBMID WL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C2_MN7 R2C2_QMID R2C2_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C2_MN8 R2C2_QBMID R2C2_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR2C2_W_Q_VSS R2C2_Q VSS 1.20f
CR2C2_W_QB_VSS R2C2_QB VSS 1.16f
CR2C2_W_Q_QB R2C2_Q R2C2_QB 0.43f
CR2C2_W_Q_VDD R2C2_Q VDD 0.25f
CR2C2_W_QB_VDD R2C2_QB VDD 0.25f
CR2C2_W_Q_WWL R2C2_Q WWL2 0.15f
CR2C2_W_QB_WWL R2C2_QB WWL2 0.15f
CR2C2_W_Q_WWLB R2C2_Q WWLB2 0.14f
CR2C2_W_QB_WWLB R2C2_QB WWLB2 0.17f
CR2C2_W_Q_BL R2C2_Q BL2 0.08f
CR2C2_W_QB_BLB R2C2_QB BLB2 0.08f
CR2C2_W_Q_BLB R2C2_Q BLB2 0.06f
CR2C2_W_QB_BL R2C2_QB BL2 0.06f
CR2C2_W_Q_QMID R2C2_Q R2C2_QMID 0.36f
CR2C2_W_QB_QBMID R2C2_QB R2C2_QBMID 0.36f
CR2C2_W_Q_QBMID R2C2_Q R2C2_QBMID 0.06f
CR2C2_W_QB_QMID R2C2_QB R2C2_QMID 0.06f
CR2C2_W_QMID_QBMID R2C2_QMID R2C2_QBMID 0.33f
CR2C2_W_QMID_BL R2C2_QMID BL2 0.17f
CR2C2_W_QBMID_BLB R2C2_QBMID BLB2 0.17f
CR2C2_W_QMID_WWL R2C2_QMID WWL2 0.16f
CR2C2_W_QBMID_WWL R2C2_QBMID WWL2 0.16f
CR2C2_W_QMID_WL R2C2_QMID WL2 0.13f
CR2C2_W_QBMID_WL R2C2_QBMID WL2 0.13f
CR2C2_W_QMID_VSS R2C2_QMID VSS 0.16f
CR2C2_W_QBMID_VSS R2C2_QBMID VSS 0.16f
CR2C2_W_QMID_VDD R2C2_QMID VDD 0.08f
CR2C2_W_QBMID_VDD R2C2_QBMID VDD 0.08f

* row 2, column 3
XR2C3_MP1 R2C3_Q R2C3_QB VDD WWLB2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR2C3_MP2 R2C3_QB R2C3_Q VDD WWLB2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR2C3_MN1 R2C3_Q R2C3_QB VSS WWL2 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR2C3_MN2 R2C3_QB R2C3_Q VSS WWL2 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR2C3_MN3 R2C3_QMID WWL2 R2C3_Q WWL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C3_MN4 R2C3_QBMID WWL2 R2C3_QB WWL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C3_MN5 BL3 WL2 R2C3_QMID WL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C3_MN6 BLB3 WL2 R2C3_QBMID WL2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C3_MN7 R2C3_QMID R2C3_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR2C3_MN8 R2C3_QBMID R2C3_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR2C3_W_Q_VSS R2C3_Q VSS 1.20f
CR2C3_W_QB_VSS R2C3_QB VSS 1.16f
CR2C3_W_Q_QB R2C3_Q R2C3_QB 0.43f
CR2C3_W_Q_VDD R2C3_Q VDD 0.25f
CR2C3_W_QB_VDD R2C3_QB VDD 0.25f
CR2C3_W_Q_WWL R2C3_Q WWL2 0.15f
CR2C3_W_QB_WWL R2C3_QB WWL2 0.15f
CR2C3_W_Q_WWLB R2C3_Q WWLB2 0.14f
CR2C3_W_QB_WWLB R2C3_QB WWLB2 0.17f
CR2C3_W_Q_BL R2C3_Q BL3 0.08f
CR2C3_W_QB_BLB R2C3_QB BLB3 0.08f
CR2C3_W_Q_BLB R2C3_Q BLB3 0.06f
CR2C3_W_QB_BL R2C3_QB BL3 0.06f
CR2C3_W_Q_QMID R2C3_Q R2C3_QMID 0.36f
CR2C3_W_QB_QBMID R2C3_QB R2C3_QBMID 0.36f
CR2C3_W_Q_QBMID R2C3_Q R2C3_QBMID 0.06f
CR2C3_W_QB_QMID R2C3_QB R2C3_QMID 0.06f
CR2C3_W_QMID_QBMID R2C3_QMID R2C3_QBMID 0.33f
CR2C3_W_QMID_BL R2C3_QMID BL3 0.17f
CR2C3_W_QBMID_BLB R2C3_QBMID BLB3 0.17f
CR2C3_W_QMID_WWL R2C3_QMID WWL2 0.16f
CR2C3_W_QBMID_WWL R2C3_QBMID WWL2 0.16f
CR2C3_W_QMID_WL R2C3_QMID WL2 0.13f
CR2C3_W_QBMID_WL R2C3_QBMID WL2 0.13f
CR2C3_W_QMID_VSS R2C3_QMID VSS 0.16f
CR2C3_W_QBMID_VSS R2C3_QBMID VSS 0.16f
CR2C3_W_QMID_VDD R2C3_QMID VDD 0.08f
CR2C3_W_QBMID_VDD R2C3_QBMID VDD 0.08f

* row 3, column 0
XR3C0_MP1 R3C0_Q R3C0_QB VDD WWLB3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR3C0_MP2 R3C0_QB R3C0_Q VDD WWLB3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR3C0_MN1 R3C0_Q R3C0_QB VSS WWL3 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR3C0_MN2 R3C0_QB R3C0_Q VSS WWL3 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR3C0_MN3 R3C0_QMID WWL3 R3C0_Q WWL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C0_MN4 R3C0_QBMID WWL3 R3C0_QB WWL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C0_MN5 BL0 WL3 R3C0_QMID WL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C0_MN6 BLB0 WL3 R3C0_QBMID WL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C0_MN7 R3C0_QMID R3C0_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C0_MN8 R3C0_QBMID R3C0_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR3C0_W_Q_VSS R3C0_Q VSS 1.20f
CR3C0_W_QB_VSS R3C0_QB VSS 1.16f
CR3C0_W_Q_QB R3C0_Q R3C0_QB 0.43f
CR3C0_W_Q_VDD R3C0_Q VDD 0.25f
CR3C0_W_QB_VDD R3C0_QB VDD 0.25f
CR3C0_W_Q_WWL R3C0_Q WWL3 0.15f
CR3C0_W_QB_WWL R3C0_QB WWL3 0.15f
CR3C0_W_Q_WWLB R3C0_Q WWLB3 0.14f
CR3C0_W_QB_WWLB R3C0_QB WWLB3 0.17f
CR3C0_W_Q_BL R3C0_Q BL0 0.08f
CR3C0_W_QB_BLB R3C0_QB BLB0 0.08f
CR3C0_W_Q_BLB R3C0_Q BLB0 0.06f
CR3C0_W_QB_BL R3C0_QB BL0 0.06f
CR3C0_W_Q_QMID R3C0_Q R3C0_QMID 0.36f
CR3C0_W_QB_QBMID R3C0_QB R3C0_QBMID 0.36f
CR3C0_W_Q_QBMID R3C0_Q R3C0_QBMID 0.06f
CR3C0_W_QB_QMID R3C0_QB R3C0_QMID 0.06f
CR3C0_W_QMID_QBMID R3C0_QMID R3C0_QBMID 0.33f
CR3C0_W_QMID_BL R3C0_QMID BL0 0.17f
CR3C0_W_QBMID_BLB R3C0_QBMID BLB0 0.17f
CR3C0_W_QMID_WWL R3C0_QMID WWL3 0.16f
CR3C0_W_QBMID_WWL R3C0_QBMID WWL3 0.16f
CR3C0_W_QMID_WL R3C0_QMID WL3 0.13f
CR3C0_W_QBMID_WL R3C0_QBMID WL3 0.13f
CR3C0_W_QMID_VSS R3C0_QMID VSS 0.16f
CR3C0_W_QBMID_VSS R3C0_QBMID VSS 0.16f
CR3C0_W_QMID_VDD R3C0_QMID VDD 0.08f
CR3C0_W_QBMID_VDD R3C0_QBMID VDD 0.08f

* row 3, column 1
XR3C1_MP1 R3C1_Q R3C1_QB VDD WWLB3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR3C1_MP2 R3C1_QB R3C1_Q VDD WWLB3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR3C1_MN1 R3C1_Q R3C1_QB VSS WWL3 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR3C1_MN2 R3C1_QB R3C1_Q VSS WWL3 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR3C1_MN3 R3C1_QMID WWL3 R3C1_Q WWL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C1_MN4 R3C1_QBMID WWL3 R3C1_QB WWL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C1_MN5 BL1 WL3 R3C1_QMID WL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C1_MN6 BLB1 WL3 R3C1_QBMID WL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C1_MN7 R3C1_QMID R3C1_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C1_MN8 R3C1_QBMID R3C1_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR3C1_W_Q_VSS R3C1_Q VSS 1.20f
CR3C1_W_QB_VSS R3C1_QB VSS 1.16f
CR3C1_W_Q_QB R3C1_Q R3C1_QB 0.43f
CR3C1_W_Q_VDD R3C1_Q VDD 0.25f
CR3C1_W_QB_VDD R3C1_QB VDD 0.25f
CR3C1_W_Q_WWL R3C1_Q WWL3 0.15f
CR3C1_W_QB_WWL R3C1_QB WWL3 0.15f
CR3C1_W_Q_WWLB R3C1_Q WWLB3 0.14f
CR3C1_W_QB_WWLB R3C1_QB WWLB3 0.17f
CR3C1_W_Q_BL R3C1_Q BL1 0.08f
CR3C1_W_QB_BLB R3C1_QB BLB1 0.08f
CR3C1_W_Q_BLB R3C1_Q BLB1 0.06f
CR3C1_W_QB_BL R3C1_QB BL1 0.06f
CR3C1_W_Q_QMID R3C1_Q R3C1_QMID 0.36f
CR3C1_W_QB_QBMID R3C1_QB R3C1_QBMID 0.36f
CR3C1_W_Q_QBMID R3C1_Q R3C1_QBMID 0.06f
CR3C1_W_QB_QMID R3C1_QB R3C1_QMID 0.06f
CR3C1_W_QMID_QBMID R3C1_QMID R3C1_QBMID 0.33f
CR3C1_W_QMID_BL R3C1_QMID BL1 0.17f
CR3C1_W_QBMID_BLB R3C1_QBMID BLB1 0.17f
CR3C1_W_QMID_WWL R3C1_QMID WWL3 0.16f
CR3C1_W_QBMID_WWL R3C1_QBMID WWL3 0.16f
CR3C1_W_QMID_WL R3C1_QMID WL3 0.13f
CR3C1_W_QBMID_WL R3C1_QBMID WL3 0.13f
CR3C1_W_QMID_VSS R3C1_QMID VSS 0.16f
CR3C1_W_QBMID_VSS R3C1_QBMID VSS 0.16f
CR3C1_W_QMID_VDD R3C1_QMID VDD 0.08f
CR3C1_W_QBMID_VDD R3C1_QBMID VDD 0.08f

* row 3, column 2
XR3C2_MP1 R3C2_Q R3C2_QB VDD WWLB3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR3C2_MP2 R3C2_QB R3C2_Q VDD WWLB3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR3C2_MN1 R3C2_Q R3C2_QB VSS WWL3 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR3C2_MN2 R3C2_QB R3C2_Q VSS WWL3 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR3C2_MN3 R3C2_QMID WWL3 R3C2_Q WWL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C2_MN4 R3C2_QBMID WWL3 R3C2_QB WWL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C2_MN5 BL2 WL3 R3C2_QMID WL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C2_MN6 BLB2 WL3 R3C2_QBMID WL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C2_MN7 R3C2_QMID R3C2_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C2_MN8 R3C2_QBMID R3C2_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR3C2_W_Q_VSS R3C2_Q VSS 1.20f
CR3C2_W_QB_VSS R3C2_QB VSS 1.16f
CR3C2_W_Q_QB R3C2_Q R3C2_QB 0.43f
CR3C2_W_Q_VDD R3C2_Q VDD 0.25f
CR3C2_W_QB_VDD R3C2_QB VDD 0.25f
CR3C2_W_Q_WWL R3C2_Q WWL3 0.15f
CR3C2_W_QB_WWL R3C2_QB WWL3 0.15f
CR3C2_W_Q_WWLB R3C2_Q WWLB3 0.14f
CR3C2_W_QB_WWLB R3C2_QB WWLB3 0.17f
CR3C2_W_Q_BL R3C2_Q BL2 0.08f
CR3C2_W_QB_BLB R3C2_QB BLB2 0.08f
CR3C2_W_Q_BLB R3C2_Q BLB2 0.06f
CR3C2_W_QB_BL R3C2_QB BL2 0.06f
CR3C2_W_Q_QMID R3C2_Q R3C2_QMID 0.36f
CR3C2_W_QB_QBMID R3C2_QB R3C2_QBMID 0.36f
CR3C2_W_Q_QBMID R3C2_Q R3C2_QBMID 0.06f
CR3C2_W_QB_QMID R3C2_QB R3C2_QMID 0.06f
CR3C2_W_QMID_QBMID R3C2_QMID R3C2_QBMID 0.33f
CR3C2_W_QMID_BL R3C2_QMID BL2 0.17f
CR3C2_W_QBMID_BLB R3C2_QBMID BLB2 0.17f
CR3C2_W_QMID_WWL R3C2_QMID WWL3 0.16f
CR3C2_W_QBMID_WWL R3C2_QBMID WWL3 0.16f
CR3C2_W_QMID_WL R3C2_QMID WL3 0.13f
CR3C2_W_QBMID_WL R3C2_QBMID WL3 0.13f
CR3C2_W_QMID_VSS R3C2_QMID VSS 0.16f
CR3C2_W_QBMID_VSS R3C2_QBMID VSS 0.16f
CR3C2_W_QMID_VDD R3C2_QMID VDD 0.08f
CR3C2_W_QBMID_VDD R3C2_QBMID VDD 0.08f

* row 3, column 3
XR3C3_MP1 R3C3_Q R3C3_QB VDD WWLB3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR3C3_MP2 R3C3_QB R3C3_Q VDD WWLB3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR3C3_MN1 R3C3_Q R3C3_QB VSS WWL3 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR3C3_MN2 R3C3_QB R3C3_Q VSS WWL3 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.30 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XR3C3_MN3 R3C3_QMID WWL3 R3C3_Q WWL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C3_MN4 R3C3_QBMID WWL3 R3C3_QB WWL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C3_MN5 BL3 WL3 R3C3_QMID WL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C3_MN6 BLB3 WL3 R3C3_QBMID WL3 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C3_MN7 R3C3_QMID R3C3_QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XR3C3_MN8 R3C3_QBMID R3C3_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.50 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CR3C3_W_Q_VSS R3C3_Q VSS 1.20f
CR3C3_W_QB_VSS R3C3_QB VSS 1.16f
CR3C3_W_Q_QB R3C3_Q R3C3_QB 0.43f
CR3C3_W_Q_VDD R3C3_Q VDD 0.25f
CR3C3_W_QB_VDD R3C3_QB VDD 0.25f
CR3C3_W_Q_WWL R3C3_Q WWL3 0.15f
CR3C3_W_QB_WWL R3C3_QB WWL3 0.15f
CR3C3_W_Q_WWLB R3C3_Q WWLB3 0.14f
CR3C3_W_QB_WWLB R3C3_QB WWLB3 0.17f
CR3C3_W_Q_BL R3C3_Q BL3 0.08f
CR3C3_W_QB_BLB R3C3_QB BLB3 0.08f
CR3C3_W_Q_BLB R3C3_Q BLB3 0.06f
CR3C3_W_QB_BL R3C3_QB BL3 0.06f
CR3C3_W_Q_QMID R3C3_Q R3C3_QMID 0.36f
CR3C3_W_QB_QBMID R3C3_QB R3C3_QBMID 0.36f
CR3C3_W_Q_QBMID R3C3_Q R3C3_QBMID 0.06f
CR3C3_W_QB_QMID R3C3_QB R3C3_QMID 0.06f
CR3C3_W_QMID_QBMID R3C3_QMID R3C3_QBMID 0.33f
CR3C3_W_QMID_BL R3C3_QMID BL3 0.17f
CR3C3_W_QBMID_BLB R3C3_QBMID BLB3 0.17f
CR3C3_W_QMID_WWL R3C3_QMID WWL3 0.16f
CR3C3_W_QBMID_WWL R3C3_QBMID WWL3 0.16f
CR3C3_W_QMID_WL R3C3_QMID WL3 0.13f
CR3C3_W_QBMID_WL R3C3_QBMID WL3 0.13f
CR3C3_W_QMID_VSS R3C3_QMID VSS 0.16f
CR3C3_W_QBMID_VSS R3C3_QBMID VSS 0.16f
CR3C3_W_QMID_VDD R3C3_QMID VDD 0.08f
CR3C3_W_QBMID_VDD R3C3_QBMID VDD 0.08f

* deep n-well of rows 0 and 1
XDECAP_P0 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.50 as=0.174 ad=0.174 ps=1.78 pd=1.78
* deep n-well of rows 2 and 3
XDECAP_P1 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.50 as=0.174 ad=0.174 ps=1.78 pd=1.78

* line wire and Magic's well area capacitance, as in the extracted tile
CBL0 BL0 VSS 5.88f
CBL1 BL1 VSS 5.88f
CBL2 BL2 VSS 5.88f
CBL3 BL3 VSS 5.88f
CBLB0 BLB0 VSS 5.88f
CBLB1 BLB1 VSS 5.88f
CBLB2 BLB2 VSS 5.88f
CBLB3 BLB3 VSS 5.88f
CWL0 WL0 VDD 6.72f
CWL1 WL1 VDD 6.72f
CWL2 WL2 VDD 6.72f
CWL3 WL3 VDD 6.72f
CWWL0 WWL0 VDD 5.40f
CWWL1 WWL1 VDD 5.40f
CWWL2 WWL2 VDD 5.40f
CWWL3 WWL3 VDD 5.40f
CWWLB0 WWLB0 VSS 2.96f
CWWLB1 WWLB1 VSS 2.96f
CWWLB2 WWLB2 VSS 2.96f
CWWLB3 WWLB3 VSS 2.96f

.ends tile4x4

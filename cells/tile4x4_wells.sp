* ------------------------------------------------------------------------------
* tile4x4_wells.sp    flat wells views of the 4 x 4 tile
* ------------------------------------------------------------------------------
* Typed out by cells/gen_array.py; regenerate it, never edit it.
* Junction areas and bipolar cards are those of cell10t_wells. The junctions'
* area capacitance is the kit's less the part that Magic extracts.

.subckt tile4x4_wells WL0 WL1 WL2 WL3 WWL0 WWL1 WWL2 WWL3 WWLB0 WWLB1 WWLB2
+ WWLB3 VDD VSS

.model tile4x4_wells_npn npn is=1.9524e-18 bf=38.69 nf=1.0394 vaf=100
+ ise=1.6052e-16 ne=1.792 ikf=4.081e-4 br=1 nr=0.8976 ikr=1.792e-7 xti=1.0713
+ eg=1.188 xtb=0 tnom=30
.model tile4x4_wells_pnp pnp is=7.373e-19 bf=18.41 nf=1.028 vaf=152.06
+ ise=5.001e-17 ne=1.6444 ikf=1.741e-5 br=0.2675 nr=1 ikr=2.265e-4 var=4.3
+ xti=1.1 eg=1.2 xtb=2.2132 tnom=30

* row 0, column 0
DR0C0_WWLWELL WWL0 R0C0_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR0C0_WLWELL WL0 R0C0_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR0C0_DNWSUB VSS R0C0_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR0C0_NWELLSUB VSS WWLB0 patchwell_pd2nw_tile area=2.60 pj=6.2
RR0C0_DNW R0C0_DNW VDD rnwell l=1.5 w=1.5
QR0C0_NPN R0C0_DNW WWL0 VSS tile4x4_wells_npn
QR0C0_PNP VSS WWLB0 VDD tile4x4_wells_pnp

* row 0, column 1
DR0C1_WWLWELL WWL0 R0C1_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR0C1_WLWELL WL0 R0C1_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR0C1_DNWSUB VSS R0C1_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR0C1_NWELLSUB VSS WWLB0 patchwell_pd2nw_tile area=2.60 pj=6.2
RR0C1_DNW R0C1_DNW VDD rnwell l=1.5 w=1.5
QR0C1_NPN R0C1_DNW WWL0 VSS tile4x4_wells_npn
QR0C1_PNP VSS WWLB0 VDD tile4x4_wells_pnp

* row 0, column 2
DR0C2_WWLWELL WWL0 R0C2_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR0C2_WLWELL WL0 R0C2_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR0C2_DNWSUB VSS R0C2_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR0C2_NWELLSUB VSS WWLB0 patchwell_pd2nw_tile area=2.60 pj=6.2
RR0C2_DNW R0C2_DNW VDD rnwell l=1.5 w=1.5
QR0C2_NPN R0C2_DNW WWL0 VSS tile4x4_wells_npn
QR0C2_PNP VSS WWLB0 VDD tile4x4_wells_pnp

* row 0, column 3
DR0C3_WWLWELL WWL0 R0C3_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR0C3_WLWELL WL0 R0C3_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR0C3_DNWSUB VSS R0C3_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR0C3_NWELLSUB VSS WWLB0 patchwell_pd2nw_tile area=2.60 pj=6.2
RR0C3_DNW R0C3_DNW VDD rnwell l=1.5 w=1.5
QR0C3_NPN R0C3_DNW WWL0 VSS tile4x4_wells_npn
QR0C3_PNP VSS WWLB0 VDD tile4x4_wells_pnp

* row 1, column 0
DR1C0_WWLWELL WWL1 R1C0_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR1C0_WLWELL WL1 R1C0_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR1C0_DNWSUB VSS R1C0_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR1C0_NWELLSUB VSS WWLB1 patchwell_pd2nw_tile area=2.60 pj=6.2
RR1C0_DNW R1C0_DNW VDD rnwell l=1.5 w=1.5
QR1C0_NPN R1C0_DNW WWL1 VSS tile4x4_wells_npn
QR1C0_PNP VSS WWLB1 VDD tile4x4_wells_pnp

* row 1, column 1
DR1C1_WWLWELL WWL1 R1C1_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR1C1_WLWELL WL1 R1C1_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR1C1_DNWSUB VSS R1C1_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR1C1_NWELLSUB VSS WWLB1 patchwell_pd2nw_tile area=2.60 pj=6.2
RR1C1_DNW R1C1_DNW VDD rnwell l=1.5 w=1.5
QR1C1_NPN R1C1_DNW WWL1 VSS tile4x4_wells_npn
QR1C1_PNP VSS WWLB1 VDD tile4x4_wells_pnp

* row 1, column 2
DR1C2_WWLWELL WWL1 R1C2_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR1C2_WLWELL WL1 R1C2_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR1C2_DNWSUB VSS R1C2_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR1C2_NWELLSUB VSS WWLB1 patchwell_pd2nw_tile area=2.60 pj=6.2
RR1C2_DNW R1C2_DNW VDD rnwell l=1.5 w=1.5
QR1C2_NPN R1C2_DNW WWL1 VSS tile4x4_wells_npn
QR1C2_PNP VSS WWLB1 VDD tile4x4_wells_pnp

* row 1, column 3
DR1C3_WWLWELL WWL1 R1C3_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR1C3_WLWELL WL1 R1C3_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR1C3_DNWSUB VSS R1C3_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR1C3_NWELLSUB VSS WWLB1 patchwell_pd2nw_tile area=2.60 pj=6.2
RR1C3_DNW R1C3_DNW VDD rnwell l=1.5 w=1.5
QR1C3_NPN R1C3_DNW WWL1 VSS tile4x4_wells_npn
QR1C3_PNP VSS WWLB1 VDD tile4x4_wells_pnp

* row 2, column 0
DR2C0_WWLWELL WWL2 R2C0_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR2C0_WLWELL WL2 R2C0_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR2C0_DNWSUB VSS R2C0_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR2C0_NWELLSUB VSS WWLB2 patchwell_pd2nw_tile area=2.60 pj=6.2
RR2C0_DNW R2C0_DNW VDD rnwell l=1.5 w=1.5
QR2C0_NPN R2C0_DNW WWL2 VSS tile4x4_wells_npn
QR2C0_PNP VSS WWLB2 VDD tile4x4_wells_pnp

* row 2, column 1
DR2C1_WWLWELL WWL2 R2C1_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR2C1_WLWELL WL2 R2C1_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR2C1_DNWSUB VSS R2C1_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR2C1_NWELLSUB VSS WWLB2 patchwell_pd2nw_tile area=2.60 pj=6.2
RR2C1_DNW R2C1_DNW VDD rnwell l=1.5 w=1.5
QR2C1_NPN R2C1_DNW WWL2 VSS tile4x4_wells_npn
QR2C1_PNP VSS WWLB2 VDD tile4x4_wells_pnp

* row 2, column 2
DR2C2_WWLWELL WWL2 R2C2_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR2C2_WLWELL WL2 R2C2_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR2C2_DNWSUB VSS R2C2_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR2C2_NWELLSUB VSS WWLB2 patchwell_pd2nw_tile area=2.60 pj=6.2
RR2C2_DNW R2C2_DNW VDD rnwell l=1.5 w=1.5
QR2C2_NPN R2C2_DNW WWL2 VSS tile4x4_wells_npn
QR2C2_PNP VSS WWLB2 VDD tile4x4_wells_pnp

* row 2, column 3
DR2C3_WWLWELL WWL2 R2C3_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR2C3_WLWELL WL2 R2C3_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR2C3_DNWSUB VSS R2C3_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR2C3_NWELLSUB VSS WWLB2 patchwell_pd2nw_tile area=2.60 pj=6.2
RR2C3_DNW R2C3_DNW VDD rnwell l=1.5 w=1.5
QR2C3_NPN R2C3_DNW WWL2 VSS tile4x4_wells_npn
QR2C3_PNP VSS WWLB2 VDD tile4x4_wells_pnp

* row 3, column 0
DR3C0_WWLWELL WWL3 R3C0_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR3C0_WLWELL WL3 R3C0_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR3C0_DNWSUB VSS R3C0_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR3C0_NWELLSUB VSS WWLB3 patchwell_pd2nw_tile area=2.60 pj=6.2
RR3C0_DNW R3C0_DNW VDD rnwell l=1.5 w=1.5
QR3C0_NPN R3C0_DNW WWL3 VSS tile4x4_wells_npn
QR3C0_PNP VSS WWLB3 VDD tile4x4_wells_pnp

* row 3, column 1
DR3C1_WWLWELL WWL3 R3C1_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR3C1_WLWELL WL3 R3C1_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR3C1_DNWSUB VSS R3C1_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR3C1_NWELLSUB VSS WWLB3 patchwell_pd2nw_tile area=2.60 pj=6.2
RR3C1_DNW R3C1_DNW VDD rnwell l=1.5 w=1.5
QR3C1_NPN R3C1_DNW WWL3 VSS tile4x4_wells_npn
QR3C1_PNP VSS WWLB3 VDD tile4x4_wells_pnp

* row 3, column 2
DR3C2_WWLWELL WWL3 R3C2_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR3C2_WLWELL WL3 R3C2_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR3C2_DNWSUB VSS R3C2_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR3C2_NWELLSUB VSS WWLB3 patchwell_pd2nw_tile area=2.60 pj=6.2
RR3C2_DNW R3C2_DNW VDD rnwell l=1.5 w=1.5
QR3C2_NPN R3C2_DNW WWL3 VSS tile4x4_wells_npn
QR3C2_PNP VSS WWLB3 VDD tile4x4_wells_pnp

* row 3, column 3
DR3C3_WWLWELL WWL3 R3C3_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR3C3_WLWELL WL3 R3C3_DNW patchwell_pw2dn_tile area=7.32 pj=6.2
DR3C3_DNWSUB VSS R3C3_DNW patchwell_ps2dn_tile area=21.7 pj=6.2
DR3C3_NWELLSUB VSS WWLB3 patchwell_pd2nw_tile area=2.60 pj=6.2
RR3C3_DNW R3C3_DNW VDD rnwell l=1.5 w=1.5
QR3C3_NPN R3C3_DNW WWL3 VSS tile4x4_wells_npn
QR3C3_PNP VSS WWLB3 VDD tile4x4_wells_pnp

.ends tile4x4_wells

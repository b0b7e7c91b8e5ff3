* ------------------------------------------------------------------------------
* cell10t_wells.sp    well junctions and vertical bipolars of one cell
* ------------------------------------------------------------------------------
* Areas are one cell's share of the drawn row (layout/tile4x4.py), 3.10 um
* along the word lines by 12.985 um along the bitlines. Perimeters count the
* two long edges of each well stripe. The junctions use the kit's diode cards
* without their series resistance (patchwell_*, typed out by
* cells/junction_models.py), because the kit's 900 ohm um2 over a few um2 left
* a near-zero resistor that made the transient report microamperes of false
* well current.
*
* Drawn cell share (um2), two rows sharing one deep n-well
*   WWL p-well, MN1 to MN4          7.32
*   WL p-well, MN5 and MN6          7.32
*   deep n-well                    21.7
*   WWLB n-well, MP1 and MP2        2.60

.subckt cell10t_wells WL WWL WWLB VDD VSS

* ------------------------------------------------------------------------------
* Well junctions
* ------------------------------------------------------------------------------
* p-wells to deep n-well, reverse or zero biased in every mode
DWWLWELL  WWL DNW  patchwell_pw2dn area=7.32 pj=6.2
DWLWELL   WL  DNW  patchwell_pw2dn area=7.32 pj=6.2

* substrate to deep n-well and to the WWLB n-well
DDNWSUB   VSS DNW  patchwell_ps2dn area=21.7 pj=6.2
DNWELLSUB VSS WWLB patchwell_pd2nw area=2.60 pj=6.2

* Deep n-well tie, one square of n-well between the cell's VDD tap and its
* share of the deep n-well
RDNW      DNW VDD  rnwell l=1.5 w=1.5

* ------------------------------------------------------------------------------
* Vertical bipolars
* ------------------------------------------------------------------------------
* Scaled from the kit's npn_05v5 (1 x 1 um emitter) and pnp_05v5 (0.68 x 0.68
* um) at nominal process, with no junction capacitance because the diodes
* above and the MOS junctions carry it.
*
* NPN: emitter the n+ sources of MN1 and MN2 (2 x 0.84 x 0.29 = 0.487 um2),
* base the WWL p-well, collector the deep n-well. On while WWL is high.
QNPN DNW WWL  VSS cell10t_wells_npn
.model cell10t_wells_npn npn
+ is  = 1.9524e-18  bf  = 38.69     nf  = 1.0394    vaf = 100
+ ise = 1.6052e-16  ne  = 1.792     ikf = 4.081e-4
+ br  = 1           nr  = 0.8976    ikr = 1.792e-7
+ xti = 1.0713      eg  = 1.188     xtb = 0         tnom = 30

* PNP: emitter the p+ sources of MP1 and MP2 (2 x 0.42 x 0.29 = 0.244 um2),
* base the WWLB n-well, collector the substrate. On while WWLB is low.
QPNP VSS WWLB VDD cell10t_wells_pnp
.model cell10t_wells_pnp pnp
+ is  = 7.373e-19   bf  = 18.41     nf  = 1.028     vaf = 152.06
+ ise = 5.001e-17   ne  = 1.6444    ikf = 1.741e-5
+ br  = 0.2675      nr  = 1         ikr = 2.265e-4  var = 4.3
+ xti = 1.1         eg  = 1.2       xtb = 2.2132    tnom = 30

* ------------------------------------------------------------------------------
* Emitters this view cannot reach
* ------------------------------------------------------------------------------
* Collector current per um2 of emitter at a base-emitter bias of VDD, from
* the cards above: 1.40 uA at ff 70 C 0.65 V, 54 nA at sf 70 C 0.55 V,
* 12.4 nA at tt 27 C 0.60 V and 0.14 nA at ss 0 C 0.55 V. The bounds below
* are at ff 70 C 0.65 V, for as long as the word line concerned is high.
*
*   NPN into QMID or QBMID at 0 V from the WL p-well (0.487 um2), read or
*   write: 0.68 uA a cell, sunk by MN7 or MN8 and never drawn from a bitline.
*   The MOS junction current modelled at the same node is 1.9 uA.
*
*   NPN into a bitline held low by the write driver (0.487 um2): 0.68 uA a
*   column, added to the driver's current.
*
*   NPN into the low storage node and its QMID from the WWL p-well during a
*   write (MN1 drain and both ends of MN3, 1.22 um2): 1.7 uA a cell, which
*   helps the pull-down.
*
*   PNP out of the high storage node through the MP drain (0.122 um2) during
*   a write: 0.18 uA a cell, against 3.85 uA from the forward-biased pull-up.

.ends cell10t_wells

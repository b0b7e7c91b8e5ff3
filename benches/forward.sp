* forward bench
* ------------------------------------------------------------------------------
* forward.sp    well and bipolar currents of a write and a read
* ------------------------------------------------------------------------------
* The macro is assembled here from the blocks of sram16x16, so that ammeters
* can sit on the lines of the written row (1) and of the row beside it (2),
* and on the SAE and WDEN trunks. Each current is averaged over the last part
* of its line's high phase, once the line and the cells have settled, so the
* SAE and WDEN trunks then carry only the well feeds of their 16 columns.
* A positive figure flows in the forward direction: into a p-well from its
* line, out of the row n-well into WWLB, and into the collector of an NPN or
* out of the collector of a PNP. The decoder figures are the bipolars of one
* row of rowdec.

.include ../cells/sram16x16.sp
.include seq_harness.inc
.include stim_forward.inc

VDD VDD 0 {vdd}
.csparam half={vdd/2}

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

XSEQ CLK RST_N CS WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ S_A3 S_A2 S_A1 S_A0 S_AB3 S_AB2 S_AB1 S_AB0
+ S_D15 S_D14 S_D13 S_D12 S_D11 S_D10 S_D9 S_D8 S_D7 S_D6 S_D5 S_D4 S_D3 S_D2 S_D1 S_D0
+ S_DB15 S_DB14 S_DB13 S_DB12 S_DB11 S_DB10 S_DB9 S_DB8 S_DB7 S_DB6 S_DB5 S_DB4 S_DB3 S_DB2 S_DB1 S_DB0
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB 0
+ seq_harness

* ------------------------------------------------------------------------------
* Macro with ammeters
* ------------------------------------------------------------------------------

Xbuffers
+ S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15
+ S_DB0 S_DB1 S_DB2 S_DB3 S_DB4 S_DB5 S_DB6 S_DB7 S_DB8 S_DB9 S_DB10 S_DB11 S_DB12 S_DB13 S_DB14 S_DB15
+ S_PRE_B S_WLEN S_WWLEN S_WDEN S_SAE S_PRE S_WLENB S_WWLENB S_WDENB S_SAEB
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PRE_B WLEN WWLEN WDEN_BUFFER SAE_BUFFER VDD 0
+ ctrl_buffers

VSAE  SAE_BUFFER  SAE  0
VWDEN WDEN_BUFFER WDEN 0

Xdecoder S_A0 S_A1 S_A2 S_A3 S_AB0 S_AB1 S_AB2 S_AB3 WLEN WWLEN S_WLENB
+ WL0 WL1_DECODER WL2_DECODER WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1_DECODER WWL2_DECODER WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1_DECODER WWLB2_DECODER WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ VDD 0 rowdec

* written row and the row beside it
VWL1   WL1_DECODER   WL1   0
VWWL1  WWL1_DECODER  WWL1  0
VWWLB1 WWLB1 WWLB1_DECODER 0
VWL2   WL2_DECODER   WL2   0
VWWL2  WWL2_DECODER  WWL2  0
VWWLB2 WWLB2 WWLB2_DECODER 0

Xarray
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ VDD 0 array16x16

Xcolumn0  BL0  BLB0  D0  Q0  PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn1  BL1  BLB1  D1  Q1  PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn2  BL2  BLB2  D2  Q2  PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn3  BL3  BLB3  D3  Q3  PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn4  BL4  BLB4  D4  Q4  PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn5  BL5  BLB5  D5  Q5  PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn6  BL6  BLB6  D6  Q6  PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn7  BL7  BLB7  D7  Q7  PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn8  BL8  BLB8  D8  Q8  PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn9  BL9  BLB9  D9  Q9  PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn10 BL10 BLB10 D10 Q10 PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn11 BL11 BLB11 D11 Q11 PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn12 BL12 BLB12 D12 Q12 PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn13 BL13 BLB13 D13 Q13 PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn14 BL14 BLB14 D14 Q14 PRE_B WDEN SAE VDD 0 sram16x16_column
Xcolumn15 BL15 BLB15 D15 Q15 PRE_B WDEN SAE VDD 0 sram16x16_column

* control wires, as in sram16x16
CW_PRE_B PRE_B 0 12f
CW_WDEN  WDEN  0 12f
CW_SAE   SAE   0 12f

* output loads, one gate and its wire each
CQ0  Q0  0 5f
CQ1  Q1  0 5f
CQ2  Q2  0 5f
CQ3  Q3  0 5f
CQ4  Q4  0 5f
CQ5  Q5  0 5f
CQ6  Q6  0 5f
CQ7  Q7  0 5f
CQ8  Q8  0 5f
CQ9  Q9  0 5f
CQ10 Q10 0 5f
CQ11 Q11 0 5f
CQ12 Q12 0 5f
CQ13 Q13 0 5f
CQ14 Q14 0 5f
CQ15 Q15 0 5f

* ------------------------------------------------------------------------------
* Saved currents
* ------------------------------------------------------------------------------

.save i(vsae) i(vwden) i(vwl1) i(vwwl1) i(vwwlb1) i(vwl2) i(vwwl2) i(vwwlb2)
.save v(wl1) v(wwl1) v(sae) v(xcolumn0.xsense.well) v(xcolumn0.xwrite.well)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
* Bipolars by instance name, summed over the row or the 16 columns. An NPN
* collector current flows from VDD, so it is taken as is, and a PNP's is
* taken with its sign turned.
set columns  = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set sa_npn   = ( qwell_vss qwell_tail qwell_bl qwell_blb qwell_set qwell_reset qwell_enable )
set sa_pnp   = ( qheader_vdd qheader_set qheader_reset )
set wd_npn   = ( qwell_vss qwell_tap_bl qwell_tap_blb qwell_bl qwell_blb )
set row_npn  = ( qsel_vss qsel_gb qwwl_vss qwwl_wwlb )
set row_pnp  = ( qn0_wlen qn0_sel qgb_wlen qgb_wl qgb_wwlen qgb_wwl )

foreach column $columns
  foreach row 1 2
    save @q.xarray.xwells_r{$row}c{$column}.qnpn[ic] @q.xarray.xwells_r{$row}c{$column}.qpnp[ic]
  end
  foreach device $sa_npn $sa_pnp
    save @q.xcolumn{$column}.xsense.{$device}[ic]
  end
  foreach device $wd_npn
    save @q.xcolumn{$column}.xwrite.{$device}[ic]
  end
end
foreach row 1 2
  foreach device $row_npn $row_pnp
    save @q.xdecoder.xrow{$row}.{$device}[ic]
  end
end

* TMAX as in the macro bench
tran 0.1n $&stim_stop 0 2.5n

* Sums
let row1_npn = 0
let row1_pnp = 0
let row2_npn = 0
let row2_pnp = 0
let sa_npn   = 0
let sa_pnp   = 0
let wd_npn   = 0
foreach column $columns
  let row1_npn = row1_npn + @q.xarray.xwells_r1c{$column}.qnpn[ic]
  let row1_pnp = row1_pnp - @q.xarray.xwells_r1c{$column}.qpnp[ic]
  let row2_npn = row2_npn + @q.xarray.xwells_r2c{$column}.qnpn[ic]
  let row2_pnp = row2_pnp - @q.xarray.xwells_r2c{$column}.qpnp[ic]
  foreach device $sa_npn
    let sa_npn = sa_npn + @q.xcolumn{$column}.xsense.{$device}[ic]
  end
  foreach device $sa_pnp
    let sa_pnp = sa_pnp - @q.xcolumn{$column}.xsense.{$device}[ic]
  end
  foreach device $wd_npn
    let wd_npn = wd_npn + @q.xcolumn{$column}.xwrite.{$device}[ic]
  end
end
let decoder1_npn = 0
let decoder1_pnp = 0
let decoder2_npn = 0
let decoder2_pnp = 0
foreach row 1 2
  foreach device $row_npn
    let decoder{$row}_npn = decoder{$row}_npn + @q.xdecoder.xrow{$row}.{$device}[ic]
  end
  foreach device $row_pnp
    let decoder{$row}_pnp = decoder{$row}_pnp - @q.xdecoder.xrow{$row}.{$device}[ic]
  end
end

* Line currents, each flowing into the macro at its ammeter
let row1_wwl   = i(vwwl1)
let row1_wl    = i(vwl1)
let row1_nwell = i(vwwlb1)
let row2_wwl   = i(vwwl2)
let row2_wl    = i(vwl2)
let row2_nwell = i(vwwlb2)
let sa_pwell   = i(vsae)
let wd_pwell   = i(vwden)

* Windows: from 60 to 95 % of the high phase of WWL in the write, of WL in
* the read and of SAE, whatever the sequencer's phase plan
meas tran wwl_on   when v(wwl1)=$&half rise=1
meas tran wwl_off  when v(wwl1)=$&half fall=1
meas tran wl_on    when v(wl1)=$&half  rise=2
meas tran wl_off   when v(wl1)=$&half  fall=2
meas tran sae_on   when v(sae)=$&half  rise=1
meas tran sae_off  when v(sae)=$&half  fall=1
let write_from = wwl_on + 0.6 * (wwl_off - wwl_on)
let write_to   = wwl_on + 0.95 * (wwl_off - wwl_on)
let row_from   = wl_on + 0.6 * (wl_off - wl_on)
let row_to     = wl_on + 0.95 * (wl_off - wl_on)
let sense_from = sae_on + 0.6 * (sae_off - sae_on)
let sense_to   = sae_on + 0.95 * (sae_off - sae_on)

* Selected row and periphery in uA, the row beside it in nA
let row1_wwl_ua     = row1_wwl * 1e6
let row1_wl_ua      = row1_wl * 1e6
let row1_nwell_ua   = row1_nwell * 1e6
let row1_npn_ua     = row1_npn * 1e6
let row1_pnp_ua     = row1_pnp * 1e6
let decoder1_npn_ua = decoder1_npn * 1e6
let decoder1_pnp_ua = decoder1_pnp * 1e6
let sa_pwell_ua     = sa_pwell * 1e6
let sa_npn_ua       = sa_npn * 1e6
let sa_pnp_ua       = sa_pnp * 1e6
let wd_pwell_ua     = wd_pwell * 1e6
let wd_npn_ua       = wd_npn * 1e6
let row2_wwl_na     = row2_wwl * 1e9
let row2_wl_na      = row2_wl * 1e9
let row2_nwell_na   = row2_nwell * 1e9
let row2_npn_na     = row2_npn * 1e9
let row2_pnp_na     = row2_pnp * 1e9
let decoder2_npn_na = decoder2_npn * 1e9
let decoder2_pnp_na = decoder2_pnp * 1e9

* write
meas tran write_row_wwl_pwell_ua avg row1_wwl_ua from=$&write_from to=$&write_to
meas tran write_row_wl_pwell_ua avg row1_wl_ua from=$&write_from to=$&write_to
meas tran write_row_nwell_ua avg row1_nwell_ua from=$&write_from to=$&write_to
meas tran write_row_npn_ua avg row1_npn_ua from=$&write_from to=$&write_to
meas tran write_row_pnp_ua avg row1_pnp_ua from=$&write_from to=$&write_to
meas tran write_decoder_npn_ua avg decoder1_npn_ua from=$&write_from to=$&write_to
meas tran write_decoder_pnp_ua avg decoder1_pnp_ua from=$&write_from to=$&write_to
meas tran write_sa_pwell_ua avg sa_pwell_ua from=$&write_from to=$&write_to
meas tran write_sa_npn_ua avg sa_npn_ua from=$&write_from to=$&write_to
meas tran write_sa_pnp_ua avg sa_pnp_ua from=$&write_from to=$&write_to
meas tran write_wd_pwell_ua avg wd_pwell_ua from=$&write_from to=$&write_to
meas tran write_wd_npn_ua avg wd_npn_ua from=$&write_from to=$&write_to
meas tran write_beside_wwl_pwell_na avg row2_wwl_na from=$&write_from to=$&write_to
meas tran write_beside_wl_pwell_na avg row2_wl_na from=$&write_from to=$&write_to
meas tran write_beside_nwell_na avg row2_nwell_na from=$&write_from to=$&write_to
meas tran write_beside_npn_na avg row2_npn_na from=$&write_from to=$&write_to
meas tran write_beside_pnp_na avg row2_pnp_na from=$&write_from to=$&write_to
meas tran write_beside_decoder_npn_na avg decoder2_npn_na from=$&write_from to=$&write_to
meas tran write_beside_decoder_pnp_na avg decoder2_pnp_na from=$&write_from to=$&write_to

* read
meas tran read_row_wwl_pwell_ua avg row1_wwl_ua from=$&row_from to=$&row_to
meas tran read_row_wl_pwell_ua avg row1_wl_ua from=$&row_from to=$&row_to
meas tran read_row_nwell_ua avg row1_nwell_ua from=$&row_from to=$&row_to
meas tran read_row_npn_ua avg row1_npn_ua from=$&row_from to=$&row_to
meas tran read_row_pnp_ua avg row1_pnp_ua from=$&row_from to=$&row_to
meas tran read_decoder_npn_ua avg decoder1_npn_ua from=$&row_from to=$&row_to
meas tran read_decoder_pnp_ua avg decoder1_pnp_ua from=$&row_from to=$&row_to
meas tran read_sa_pwell_ua avg sa_pwell_ua from=$&sense_from to=$&sense_to
meas tran read_sa_npn_ua avg sa_npn_ua from=$&sense_from to=$&sense_to
meas tran read_sa_pnp_ua avg sa_pnp_ua from=$&sense_from to=$&sense_to
meas tran read_wd_pwell_ua avg wd_pwell_ua from=$&row_from to=$&row_to
meas tran read_wd_npn_ua avg wd_npn_ua from=$&row_from to=$&row_to
meas tran read_beside_wwl_pwell_na avg row2_wwl_na from=$&row_from to=$&row_to
meas tran read_beside_wl_pwell_na avg row2_wl_na from=$&row_from to=$&row_to
meas tran read_beside_nwell_na avg row2_nwell_na from=$&row_from to=$&row_to
meas tran read_beside_npn_na avg row2_npn_na from=$&row_from to=$&row_to
meas tran read_beside_pnp_na avg row2_pnp_na from=$&row_from to=$&row_to
meas tran read_beside_decoder_npn_na avg decoder2_npn_na from=$&row_from to=$&row_to
meas tran read_beside_decoder_pnp_na avg decoder2_pnp_na from=$&row_from to=$&row_to

* p-well levels in column 0
meas tran write_wd_well_v find v(xcolumn0.xwrite.well) at=$&write_to
meas tran read_sa_well_v  find v(xcolumn0.xsense.well) at=$&sense_to

wrdata readback.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage totaltime
quit
.endc

.end

* One column fired by SAE: the output stage of the model's access fit

* The deck that includes this file gives the sources of pchb, isob, sae and en, which
* replay the control stage's recorded edges, slopes included, the four wordline selects
* and ctrlb, the bitline and wordline wire loads c_bl and c_wl, and the initial states.
* The cells start from column_checkerboard.ic: pair 0 holds 0 and pair 1 holds 1.
VDD vdd 0 {vdd}
Vs_low low_src 0 0

* controls through kit buffers
Xb_sel_wla0 sel_wla0 sel_wla0_src vdd 0 sg13g2_buf_2
Xb_sel_wla1 sel_wla1 sel_wla1_src vdd 0 sg13g2_buf_2
Xb_sel_wlb0 sel_wlb0 sel_wlb0_src vdd 0 sg13g2_buf_2
Xb_sel_wlb1 sel_wlb1 sel_wlb1_src vdd 0 sg13g2_buf_2
Xb_ctrlb ctrlb ctrlb_src vdd 0 sg13g2_buf_2
Xb_low low low_src vdd 0 sg13g2_buf_2

* the row decoder's own wordline drivers for pairs 0 and 1, enabled by EN as recorded
* behind the row decoder's pair enable
Xd_wla0 wla0 sel_wla0 en vdd 0 rowdec_wl
Xd_wla1 wla1 sel_wla1 en vdd 0 rowdec_wl
Xd_wlb0 wlb0 sel_wlb0 en vdd 0 rowdec_wl
Xd_wlb1 wlb1 sel_wlb1 en vdd 0 rowdec_wl

* one column of 16 cells; odd rows have their bitlines swapped
Xr0c0 bl blb wla0 ctrlb qb1_0 qb0_0 vdd 0 bitcell7t
Xr1c0 blb bl wlb0 ctrlb qb0_0 qb1_0 vdd 0 bitcell7t
Xr2c0 bl blb wla1 ctrlb qb3_0 qb2_0 vdd 0 bitcell7t
Xr3c0 blb bl wlb1 ctrlb qb2_0 qb3_0 vdd 0 bitcell7t
Xr4c0 bl blb low ctrlb qb5_0 qb4_0 vdd 0 bitcell7t
Xr5c0 blb bl low ctrlb qb4_0 qb5_0 vdd 0 bitcell7t
Xr6c0 bl blb low ctrlb qb7_0 qb6_0 vdd 0 bitcell7t
Xr7c0 blb bl low ctrlb qb6_0 qb7_0 vdd 0 bitcell7t
Xr8c0 bl blb low ctrlb qb9_0 qb8_0 vdd 0 bitcell7t
Xr9c0 blb bl low ctrlb qb8_0 qb9_0 vdd 0 bitcell7t
Xr10c0 bl blb low ctrlb qb11_0 qb10_0 vdd 0 bitcell7t
Xr11c0 blb bl low ctrlb qb10_0 qb11_0 vdd 0 bitcell7t
Xr12c0 bl blb low ctrlb qb13_0 qb12_0 vdd 0 bitcell7t
Xr13c0 blb bl low ctrlb qb12_0 qb13_0 vdd 0 bitcell7t
Xr14c0 bl blb low ctrlb qb15_0 qb14_0 vdd 0 bitcell7t
Xr15c0 blb bl low ctrlb qb14_0 qb15_0 vdd 0 bitcell7t

* extracted wire loads, and the other 15 cells on each wordline
.param c_pg_gate=0.35f
Cw_bl bl 0 {c_bl}
Cw_blb blb 0 {c_bl}
Cw_wla0 wla0 0 {c_wl+30*c_pg_gate}
Cw_wla1 wla1 0 {c_wl+30*c_pg_gate}
Cw_wlb0 wlb0 0 {c_wl+30*c_pg_gate}
Cw_wlb1 wlb1 0 {c_wl+30*c_pg_gate}

Xpre bl blb sl slb pchb isob vdd 0 precharge
Xsa sl slb sae q vdd 0 senseamp
Xwd low low bl blb vdd 0 wdriver
Xl_q qload q vdd 0 sg13g2_inv_1
Cl_q q 0 10f

.save v(sae) v(q) v(bl) v(blb)

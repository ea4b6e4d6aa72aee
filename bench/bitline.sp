* Dattwin bitline delay, normal against high-speed read, on a slice of the array
.include bench/stim/bitline_checkerboard.ic

VDD vdd 0 {vdd}

* timing: a normal read of row 0, a high-speed write of pair 0 (sets its flag), a high-speed read
Vs_x0 x0_src 0 0
Vs_x1 x1_src 0 0
Vs_x2 x2_src 0 0
Vs_x3 x3_src 0 0
Vs_ctrl ctrl_src 0 pwl(0 0 5n 0 5.1n {vdd})
Vs_hsm hsm_src 0 pwl(0 0 5n 0 5.1n {vdd})
Vs_wr wr_src 0 pwl(0 0 6.5n 0 6.6n {vdd} 9n {vdd} 9.1n 0)
Vs_wlen wlen_src 0 pwl(0 0 2.3n 0 2.4n {vdd} 3.3n {vdd} 3.4n 0
+ 7.3n 0 7.4n {vdd} 8.0n {vdd} 8.1n 0 11.3n 0 11.4n {vdd} 12.3n {vdd} 12.4n 0)
Vs_pchb pchb_src 0 pwl(0 0 2n 0 2.1n {vdd} 3.5n {vdd} 3.6n 0
+ 7n 0 7.1n {vdd} 8.3n {vdd} 8.4n 0 11n 0 11.1n {vdd} 12.5n {vdd} 12.6n 0)
Vs_isob isob_src 0 pwl(0 0 7n 0 7.1n {vdd} 8.3n {vdd} 8.4n 0)
Vs_wen wen_src 0 pwl(0 0 7n 0 7.1n {vdd} 8.2n {vdd} 8.3n 0)
Vs_dl dl0_src 0 0
Vs_sae sae_src 0 0

* control inputs through kit buffers
Xb_x0 x0 x0_src vdd 0 sg13g2_buf_2
Xb_x1 x1 x1_src vdd 0 sg13g2_buf_2
Xb_x2 x2 x2_src vdd 0 sg13g2_buf_2
Xb_x3 x3 x3_src vdd 0 sg13g2_buf_2
Xb_ctrl ctrl ctrl_src vdd 0 sg13g2_buf_2
Xb_hsm hsm hsm_src vdd 0 sg13g2_buf_2
Xb_wr wr wr_src vdd 0 sg13g2_buf_2
Xb_wlen wlen wlen_src vdd 0 sg13g2_buf_2
Xb_pchb pchb pchb_src vdd 0 sg13g2_buf_2
Xb_isob isob isob_src vdd 0 sg13g2_buf_2
Xb_wen wen wen_src vdd 0 sg13g2_buf_2
Xb_dl0 dl0 dl0_src vdd 0 sg13g2_buf_2
Xb_sae sae sae_src vdd 0 sg13g2_buf_2

Xdec x0 x1 x2 x3 wlen wr ctrl hsm
+ wla0 wla1 wla2 wla3 wla4 wla5 wla6 wla7
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7
+ ctrlb0 ctrlb1 ctrlb2 ctrlb3 ctrlb4 ctrlb5 ctrlb6 ctrlb7 vdd 0 rowdec

* pair 0, both full rows; row 1 has its bitlines swapped
Xr0c0 bl0 blb0 wla0 ctrlb0 qb1_0 qb0_0 vdd 0 bitcell7t
Xr1c0 blb0 bl0 wlb0 ctrlb0 qb0_0 qb1_0 vdd 0 bitcell7t
Xr0c1 bl1 blb1 wla0 ctrlb0 qb1_1 qb0_1 vdd 0 bitcell7t
Xr1c1 blb1 bl1 wlb0 ctrlb0 qb0_1 qb1_1 vdd 0 bitcell7t
Xr0c2 bl2 blb2 wla0 ctrlb0 qb1_2 qb0_2 vdd 0 bitcell7t
Xr1c2 blb2 bl2 wlb0 ctrlb0 qb0_2 qb1_2 vdd 0 bitcell7t
Xr0c3 bl3 blb3 wla0 ctrlb0 qb1_3 qb0_3 vdd 0 bitcell7t
Xr1c3 blb3 bl3 wlb0 ctrlb0 qb0_3 qb1_3 vdd 0 bitcell7t
Xr0c4 bl4 blb4 wla0 ctrlb0 qb1_4 qb0_4 vdd 0 bitcell7t
Xr1c4 blb4 bl4 wlb0 ctrlb0 qb0_4 qb1_4 vdd 0 bitcell7t
Xr0c5 bl5 blb5 wla0 ctrlb0 qb1_5 qb0_5 vdd 0 bitcell7t
Xr1c5 blb5 bl5 wlb0 ctrlb0 qb0_5 qb1_5 vdd 0 bitcell7t
Xr0c6 bl6 blb6 wla0 ctrlb0 qb1_6 qb0_6 vdd 0 bitcell7t
Xr1c6 blb6 bl6 wlb0 ctrlb0 qb0_6 qb1_6 vdd 0 bitcell7t
Xr0c7 bl7 blb7 wla0 ctrlb0 qb1_7 qb0_7 vdd 0 bitcell7t
Xr1c7 blb7 bl7 wlb0 ctrlb0 qb0_7 qb1_7 vdd 0 bitcell7t
Xr0c8 bl8 blb8 wla0 ctrlb0 qb1_8 qb0_8 vdd 0 bitcell7t
Xr1c8 blb8 bl8 wlb0 ctrlb0 qb0_8 qb1_8 vdd 0 bitcell7t
Xr0c9 bl9 blb9 wla0 ctrlb0 qb1_9 qb0_9 vdd 0 bitcell7t
Xr1c9 blb9 bl9 wlb0 ctrlb0 qb0_9 qb1_9 vdd 0 bitcell7t
Xr0c10 bl10 blb10 wla0 ctrlb0 qb1_10 qb0_10 vdd 0 bitcell7t
Xr1c10 blb10 bl10 wlb0 ctrlb0 qb0_10 qb1_10 vdd 0 bitcell7t
Xr0c11 bl11 blb11 wla0 ctrlb0 qb1_11 qb0_11 vdd 0 bitcell7t
Xr1c11 blb11 bl11 wlb0 ctrlb0 qb0_11 qb1_11 vdd 0 bitcell7t
Xr0c12 bl12 blb12 wla0 ctrlb0 qb1_12 qb0_12 vdd 0 bitcell7t
Xr1c12 blb12 bl12 wlb0 ctrlb0 qb0_12 qb1_12 vdd 0 bitcell7t
Xr0c13 bl13 blb13 wla0 ctrlb0 qb1_13 qb0_13 vdd 0 bitcell7t
Xr1c13 blb13 bl13 wlb0 ctrlb0 qb0_13 qb1_13 vdd 0 bitcell7t
Xr0c14 bl14 blb14 wla0 ctrlb0 qb1_14 qb0_14 vdd 0 bitcell7t
Xr1c14 blb14 bl14 wlb0 ctrlb0 qb0_14 qb1_14 vdd 0 bitcell7t
Xr0c15 bl15 blb15 wla0 ctrlb0 qb1_15 qb0_15 vdd 0 bitcell7t
Xr1c15 blb15 bl15 wlb0 ctrlb0 qb0_15 qb1_15 vdd 0 bitcell7t

* the rest of column 0
Xr2c0 bl0 blb0 wla1 ctrlb1 qb3_0 qb2_0 vdd 0 bitcell7t
Xr3c0 blb0 bl0 wlb1 ctrlb1 qb2_0 qb3_0 vdd 0 bitcell7t
Xr4c0 bl0 blb0 wla2 ctrlb2 qb5_0 qb4_0 vdd 0 bitcell7t
Xr5c0 blb0 bl0 wlb2 ctrlb2 qb4_0 qb5_0 vdd 0 bitcell7t
Xr6c0 bl0 blb0 wla3 ctrlb3 qb7_0 qb6_0 vdd 0 bitcell7t
Xr7c0 blb0 bl0 wlb3 ctrlb3 qb6_0 qb7_0 vdd 0 bitcell7t
Xr8c0 bl0 blb0 wla4 ctrlb4 qb9_0 qb8_0 vdd 0 bitcell7t
Xr9c0 blb0 bl0 wlb4 ctrlb4 qb8_0 qb9_0 vdd 0 bitcell7t
Xr10c0 bl0 blb0 wla5 ctrlb5 qb11_0 qb10_0 vdd 0 bitcell7t
Xr11c0 blb0 bl0 wlb5 ctrlb5 qb10_0 qb11_0 vdd 0 bitcell7t
Xr12c0 bl0 blb0 wla6 ctrlb6 qb13_0 qb12_0 vdd 0 bitcell7t
Xr13c0 blb0 bl0 wlb6 ctrlb6 qb12_0 qb13_0 vdd 0 bitcell7t
Xr14c0 bl0 blb0 wla7 ctrlb7 qb15_0 qb14_0 vdd 0 bitcell7t
Xr15c0 blb0 bl0 wlb7 ctrlb7 qb14_0 qb15_0 vdd 0 bitcell7t

* estimated wire loads at 0.2 fF/um: bitlines 16 x 3.2 um, wordlines and CTRLB 16 x 2.6 um
Cw_bl0 bl0 0 10.24f
Cw_blb0 blb0 0 10.24f
Cw_bl1 bl1 0 10.24f
Cw_blb1 blb1 0 10.24f
Cw_bl2 bl2 0 10.24f
Cw_blb2 blb2 0 10.24f
Cw_bl3 bl3 0 10.24f
Cw_blb3 blb3 0 10.24f
Cw_bl4 bl4 0 10.24f
Cw_blb4 blb4 0 10.24f
Cw_bl5 bl5 0 10.24f
Cw_blb5 blb5 0 10.24f
Cw_bl6 bl6 0 10.24f
Cw_blb6 blb6 0 10.24f
Cw_bl7 bl7 0 10.24f
Cw_blb7 blb7 0 10.24f
Cw_bl8 bl8 0 10.24f
Cw_blb8 blb8 0 10.24f
Cw_bl9 bl9 0 10.24f
Cw_blb9 blb9 0 10.24f
Cw_bl10 bl10 0 10.24f
Cw_blb10 blb10 0 10.24f
Cw_bl11 bl11 0 10.24f
Cw_blb11 blb11 0 10.24f
Cw_bl12 bl12 0 10.24f
Cw_blb12 blb12 0 10.24f
Cw_bl13 bl13 0 10.24f
Cw_blb13 blb13 0 10.24f
Cw_bl14 bl14 0 10.24f
Cw_blb14 blb14 0 10.24f
Cw_bl15 bl15 0 10.24f
Cw_blb15 blb15 0 10.24f
Cw_wla0 wla0 0 8.32f
Cw_wlb0 wlb0 0 8.32f
Cw_ctrlb0 ctrlb0 0 16.64f
Cw_wla1 wla1 0 8.32f
Cw_wlb1 wlb1 0 8.32f
Cw_ctrlb1 ctrlb1 0 16.64f
Cw_wla2 wla2 0 8.32f
Cw_wlb2 wlb2 0 8.32f
Cw_ctrlb2 ctrlb2 0 16.64f
Cw_wla3 wla3 0 8.32f
Cw_wlb3 wlb3 0 8.32f
Cw_ctrlb3 ctrlb3 0 16.64f
Cw_wla4 wla4 0 8.32f
Cw_wlb4 wlb4 0 8.32f
Cw_ctrlb4 ctrlb4 0 16.64f
Cw_wla5 wla5 0 8.32f
Cw_wlb5 wlb5 0 8.32f
Cw_ctrlb5 ctrlb5 0 16.64f
Cw_wla6 wla6 0 8.32f
Cw_wlb6 wlb6 0 8.32f
Cw_ctrlb6 ctrlb6 0 16.64f
Cw_wla7 wla7 0 8.32f
Cw_wlb7 wlb7 0 8.32f
Cw_ctrlb7 ctrlb7 0 16.64f
* cells left out of the slice: 15 per wordline (two pass-gate gates each), 14 per bitline
* (one pass-gate drain each), 30 per CTRLB line (one tie gate each), at the cell's sizes
.param c_pg_gate=0.35f c_pg_drain=0.2f c_tie_gate=0.25f
Cc_bl1 bl1 0 {14*c_pg_drain}
Cc_blb1 blb1 0 {14*c_pg_drain}
Cc_bl2 bl2 0 {14*c_pg_drain}
Cc_blb2 blb2 0 {14*c_pg_drain}
Cc_bl3 bl3 0 {14*c_pg_drain}
Cc_blb3 blb3 0 {14*c_pg_drain}
Cc_bl4 bl4 0 {14*c_pg_drain}
Cc_blb4 blb4 0 {14*c_pg_drain}
Cc_bl5 bl5 0 {14*c_pg_drain}
Cc_blb5 blb5 0 {14*c_pg_drain}
Cc_bl6 bl6 0 {14*c_pg_drain}
Cc_blb6 blb6 0 {14*c_pg_drain}
Cc_bl7 bl7 0 {14*c_pg_drain}
Cc_blb7 blb7 0 {14*c_pg_drain}
Cc_bl8 bl8 0 {14*c_pg_drain}
Cc_blb8 blb8 0 {14*c_pg_drain}
Cc_bl9 bl9 0 {14*c_pg_drain}
Cc_blb9 blb9 0 {14*c_pg_drain}
Cc_bl10 bl10 0 {14*c_pg_drain}
Cc_blb10 blb10 0 {14*c_pg_drain}
Cc_bl11 bl11 0 {14*c_pg_drain}
Cc_blb11 blb11 0 {14*c_pg_drain}
Cc_bl12 bl12 0 {14*c_pg_drain}
Cc_blb12 blb12 0 {14*c_pg_drain}
Cc_bl13 bl13 0 {14*c_pg_drain}
Cc_blb13 blb13 0 {14*c_pg_drain}
Cc_bl14 bl14 0 {14*c_pg_drain}
Cc_blb14 blb14 0 {14*c_pg_drain}
Cc_bl15 bl15 0 {14*c_pg_drain}
Cc_blb15 blb15 0 {14*c_pg_drain}
Cc_wla1 wla1 0 {30*c_pg_gate}
Cc_wlb1 wlb1 0 {30*c_pg_gate}
Cc_ctrlb1 ctrlb1 0 {30*c_tie_gate}
Cc_wla2 wla2 0 {30*c_pg_gate}
Cc_wlb2 wlb2 0 {30*c_pg_gate}
Cc_ctrlb2 ctrlb2 0 {30*c_tie_gate}
Cc_wla3 wla3 0 {30*c_pg_gate}
Cc_wlb3 wlb3 0 {30*c_pg_gate}
Cc_ctrlb3 ctrlb3 0 {30*c_tie_gate}
Cc_wla4 wla4 0 {30*c_pg_gate}
Cc_wlb4 wlb4 0 {30*c_pg_gate}
Cc_ctrlb4 ctrlb4 0 {30*c_tie_gate}
Cc_wla5 wla5 0 {30*c_pg_gate}
Cc_wlb5 wlb5 0 {30*c_pg_gate}
Cc_ctrlb5 ctrlb5 0 {30*c_tie_gate}
Cc_wla6 wla6 0 {30*c_pg_gate}
Cc_wlb6 wlb6 0 {30*c_pg_gate}
Cc_ctrlb6 ctrlb6 0 {30*c_tie_gate}
Cc_wla7 wla7 0 {30*c_pg_gate}
Cc_wlb7 wlb7 0 {30*c_pg_gate}
Cc_ctrlb7 ctrlb7 0 {30*c_tie_gate}

* column circuits: column 0 complete, the other columns precharged
Xpre0 bl0 blb0 sl0 slb0 pchb isob vdd 0 precharge
Xsa0 sl0 slb0 sae q0 vdd 0 senseamp
Xwd0 dl0 wen bl0 blb0 vdd 0 wdriver
Xl_q0 qload0 q0 vdd 0 sg13g2_inv_1
Cl_q0 q0 0 10f
Xpre1 bl1 blb1 sl1 slb1 pchb isob vdd 0 precharge
Xpre2 bl2 blb2 sl2 slb2 pchb isob vdd 0 precharge
Xpre3 bl3 blb3 sl3 slb3 pchb isob vdd 0 precharge
Xpre4 bl4 blb4 sl4 slb4 pchb isob vdd 0 precharge
Xpre5 bl5 blb5 sl5 slb5 pchb isob vdd 0 precharge
Xpre6 bl6 blb6 sl6 slb6 pchb isob vdd 0 precharge
Xpre7 bl7 blb7 sl7 slb7 pchb isob vdd 0 precharge
Xpre8 bl8 blb8 sl8 slb8 pchb isob vdd 0 precharge
Xpre9 bl9 blb9 sl9 slb9 pchb isob vdd 0 precharge
Xpre10 bl10 blb10 sl10 slb10 pchb isob vdd 0 precharge
Xpre11 bl11 blb11 sl11 slb11 pchb isob vdd 0 precharge
Xpre12 bl12 blb12 sl12 slb12 pchb isob vdd 0 precharge
Xpre13 bl13 blb13 sl13 slb13 pchb isob vdd 0 precharge
Xpre14 bl14 blb14 sl14 slb14 pchb isob vdd 0 precharge
Xpre15 bl15 blb15 sl15 slb15 pchb isob vdd 0 precharge

.save v(vdd) v(wlen) v(wla0) v(wlb0) v(bl0) v(blb0)
.tran 2p 13n 0 10p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bitline.txt v(vdd) v(wlen) v(wla0) v(wlb0) v(bl0) v(blb0)
quit
.endc
.end

* Dattwin dependable-mode column: read every pair and count the cells that flip
.include bench/stim/column_checkerboard.ic

VDD vdd 0 {vdd}

* pair k is read at 2 + 4k ns: precharge off, WLB(k) for 1 ns, sense at its end
Vs_wlb0 wlb0_src 0 pwl(0 0 2.3n 0 2.4n {vdd} 3.4n {vdd} 3.5n 0)
Vs_wlb1 wlb1_src 0 pwl(0 0 6.3n 0 6.4n {vdd} 7.4n {vdd} 7.5n 0)
Vs_wlb2 wlb2_src 0 pwl(0 0 10.3n 0 10.4n {vdd} 11.4n {vdd} 11.5n 0)
Vs_wlb3 wlb3_src 0 pwl(0 0 14.3n 0 14.4n {vdd} 15.4n {vdd} 15.5n 0)
Vs_wlb4 wlb4_src 0 pwl(0 0 18.3n 0 18.4n {vdd} 19.4n {vdd} 19.5n 0)
Vs_wlb5 wlb5_src 0 pwl(0 0 22.3n 0 22.4n {vdd} 23.4n {vdd} 23.5n 0)
Vs_wlb6 wlb6_src 0 pwl(0 0 26.3n 0 26.4n {vdd} 27.4n {vdd} 27.5n 0)
Vs_wlb7 wlb7_src 0 pwl(0 0 30.3n 0 30.4n {vdd} 31.4n {vdd} 31.5n 0)
Vs_pchb pchb_src 0 pwl(0 0 2n 0 2.1n {vdd} 4.2n {vdd} 4.3n 0 6n 0 6.1n {vdd} 8.2n {vdd} 
+ 8.3n 0 10n 0 10.1n {vdd} 12.2n {vdd} 12.3n 0 14n 0 14.1n {vdd} 16.2n {vdd} 16.3n 0 18n 0 
+ 18.1n {vdd} 20.2n {vdd} 20.3n 0 22n 0 22.1n {vdd} 24.2n {vdd} 24.3n 0 26n 0 26.1n {vdd} 
+ 28.2n {vdd} 28.3n 0 30n 0 30.1n {vdd} 32.2n {vdd} 32.3n 0)
Vs_isob isob_src 0 pwl(0 0 3.3n 0 3.4n {vdd} 4.4n {vdd} 4.5n 0 7.3n 0 7.4n {vdd} 8.4n 
+ {vdd} 8.5n 0 11.3n 0 11.4n {vdd} 12.4n {vdd} 12.5n 0 15.3n 0 15.4n {vdd} 16.4n {vdd} 
+ 16.5n 0 19.3n 0 19.4n {vdd} 20.4n {vdd} 20.5n 0 23.3n 0 23.4n {vdd} 24.4n {vdd} 24.5n 0 
+ 27.3n 0 27.4n {vdd} 28.4n {vdd} 28.5n 0 31.3n 0 31.4n {vdd} 32.4n {vdd} 32.5n 0)
Vs_sae sae_src 0 pwl(0 0 3.3n 0 3.4n {vdd} 4.2n {vdd} 4.3n 0 7.3n 0 7.4n {vdd} 8.2n {vdd} 
+ 8.3n 0 11.3n 0 11.4n {vdd} 12.2n {vdd} 12.3n 0 15.3n 0 15.4n {vdd} 16.2n {vdd} 16.3n 0 
+ 19.3n 0 19.4n {vdd} 20.2n {vdd} 20.3n 0 23.3n 0 23.4n {vdd} 24.2n {vdd} 24.3n 0 27.3n 0 
+ 27.4n {vdd} 28.2n {vdd} 28.3n 0 31.3n 0 31.4n {vdd} 32.2n {vdd} 32.3n 0)
Vs_low low_src 0 0

* controls through kit buffers; WLA lines stay low in dependable reads
Xb_wlb0 wlb0 wlb0_src vdd 0 sg13g2_buf_2
Xb_wlb1 wlb1 wlb1_src vdd 0 sg13g2_buf_2
Xb_wlb2 wlb2 wlb2_src vdd 0 sg13g2_buf_2
Xb_wlb3 wlb3 wlb3_src vdd 0 sg13g2_buf_2
Xb_wlb4 wlb4 wlb4_src vdd 0 sg13g2_buf_2
Xb_wlb5 wlb5 wlb5_src vdd 0 sg13g2_buf_2
Xb_wlb6 wlb6 wlb6_src vdd 0 sg13g2_buf_2
Xb_wlb7 wlb7 wlb7_src vdd 0 sg13g2_buf_2
Xb_pchb pchb pchb_src vdd 0 sg13g2_buf_2
Xb_isob isob isob_src vdd 0 sg13g2_buf_2
Xb_sae sae sae_src vdd 0 sg13g2_buf_2
Xb_wla wla_off low_src vdd 0 sg13g2_buf_2
Xb_ctrlb ctrlb_on low_src vdd 0 sg13g2_buf_2
Xb_low low low_src vdd 0 sg13g2_buf_2

* one column of 16 cells; odd rows have their bitlines swapped
Xr0c0 bl blb wla_off ctrlb_on qb1_0 qb0_0 vdd 0 bitcell7t
Xr1c0 blb bl wlb0 ctrlb_on qb0_0 qb1_0 vdd 0 bitcell7t
Xr2c0 bl blb wla_off ctrlb_on qb3_0 qb2_0 vdd 0 bitcell7t
Xr3c0 blb bl wlb1 ctrlb_on qb2_0 qb3_0 vdd 0 bitcell7t
Xr4c0 bl blb wla_off ctrlb_on qb5_0 qb4_0 vdd 0 bitcell7t
Xr5c0 blb bl wlb2 ctrlb_on qb4_0 qb5_0 vdd 0 bitcell7t
Xr6c0 bl blb wla_off ctrlb_on qb7_0 qb6_0 vdd 0 bitcell7t
Xr7c0 blb bl wlb3 ctrlb_on qb6_0 qb7_0 vdd 0 bitcell7t
Xr8c0 bl blb wla_off ctrlb_on qb9_0 qb8_0 vdd 0 bitcell7t
Xr9c0 blb bl wlb4 ctrlb_on qb8_0 qb9_0 vdd 0 bitcell7t
Xr10c0 bl blb wla_off ctrlb_on qb11_0 qb10_0 vdd 0 bitcell7t
Xr11c0 blb bl wlb5 ctrlb_on qb10_0 qb11_0 vdd 0 bitcell7t
Xr12c0 bl blb wla_off ctrlb_on qb13_0 qb12_0 vdd 0 bitcell7t
Xr13c0 blb bl wlb6 ctrlb_on qb12_0 qb13_0 vdd 0 bitcell7t
Xr14c0 bl blb wla_off ctrlb_on qb15_0 qb14_0 vdd 0 bitcell7t
Xr15c0 blb bl wlb7 ctrlb_on qb14_0 qb15_0 vdd 0 bitcell7t

* estimated wire loads at 0.2 fF/um, and the other 15 cells on each wordline
.param c_pg_gate=0.35f
Cw_bl bl 0 10.24f
Cw_blb blb 0 10.24f
Cw_wlb0 wlb0 0 {8.32f+30*c_pg_gate}
Cw_wlb1 wlb1 0 {8.32f+30*c_pg_gate}
Cw_wlb2 wlb2 0 {8.32f+30*c_pg_gate}
Cw_wlb3 wlb3 0 {8.32f+30*c_pg_gate}
Cw_wlb4 wlb4 0 {8.32f+30*c_pg_gate}
Cw_wlb5 wlb5 0 {8.32f+30*c_pg_gate}
Cw_wlb6 wlb6 0 {8.32f+30*c_pg_gate}
Cw_wlb7 wlb7 0 {8.32f+30*c_pg_gate}

Xpre bl blb sl slb pchb isob vdd 0 precharge
Xsa sl slb sae q vdd 0 senseamp
Xwd low low bl blb vdd 0 wdriver
Xl_q qload q vdd 0 sg13g2_inv_1
Cl_q q 0 10f

.save v(vdd) v(xr0c0.q) v(qb0_0) v(xr1c0.q) v(qb1_0) v(xr2c0.q) v(qb2_0) v(xr3c0.q) 
+ v(qb3_0) v(xr4c0.q) v(qb4_0) v(xr5c0.q) v(qb5_0) v(xr6c0.q) v(qb6_0) v(xr7c0.q) v(qb7_0) 
+ v(xr8c0.q) v(qb8_0) v(xr9c0.q) v(qb9_0) v(xr10c0.q) v(qb10_0) v(xr11c0.q) v(qb11_0) 
+ v(xr12c0.q) v(qb12_0) v(xr13c0.q) v(qb13_0) v(xr14c0.q) v(qb14_0) v(xr15c0.q) v(qb15_0) 
.tran 10p 34n 0 20p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.txt v(vdd) v(xr0c0.q) v(qb0_0) v(xr1c0.q) v(qb1_0) v(xr2c0.q) v(qb2_0) 
+ v(xr3c0.q) v(qb3_0) v(xr4c0.q) v(qb4_0) v(xr5c0.q) v(qb5_0) v(xr6c0.q) v(qb6_0) 
+ v(xr7c0.q) v(qb7_0) v(xr8c0.q) v(qb8_0) v(xr9c0.q) v(qb9_0) v(xr10c0.q) v(qb10_0) 
+ v(xr11c0.q) v(qb11_0) v(xr12c0.q) v(qb12_0) v(xr13c0.q) v(qb13_0) v(xr14c0.q) v(qb14_0) 
+ v(xr15c0.q) v(qb15_0) 
quit
.endc
.end

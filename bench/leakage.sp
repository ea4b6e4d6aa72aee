* Dattwin standby leakage per stored bit, dependable mode, array and complete columns
.include bench/stim/array_checkerboard.ic

VDD vdd 0 {vdd}

* zero-volt probes, one per block group
Varray vdd_array vdd 0
Vprecharge vdd_precharge vdd 0
Vsenseamp vdd_senseamp vdd 0
Vwdriver vdd_wdriver vdd 0
Vrowdec vdd_rowdec vdd_periphery 0
Vctrl vdd_ctrl vdd_periphery 0

* The periphery's supply ramps up from zero, so its latches need no operating
* point: with them in it, the operating point took minutes of source stepping.
Vperiphery vdd_periphery 0 pwl(0 0 1n {vdd})
Vs_periphery_high periphery_high_src 0 pwl(0 0 1n {vdd})
Xb_periphery_high periphery_high periphery_high_src vdd_periphery 0 sg13g2_buf_2

* standby levels: precharge on, sense and write off, wordlines low, ties on
Vs_low low_src 0 0
Vs_high high_src 0 {vdd}
Xb_low low low_src vdd 0 sg13g2_buf_2
Xb_high high high_src vdd 0 sg13g2_buf_2
Xb_wl wl_off low_src vdd 0 sg13g2_buf_2
Xb_ctrlb ctrlb_on low_src vdd 0 sg13g2_buf_2

Xarr
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off 
+ ctrlb_on ctrlb_on ctrlb_on ctrlb_on ctrlb_on ctrlb_on ctrlb_on ctrlb_on vdd_array 0 array7t

* complete columns, idle
Xpre0 bl0 blb0 sl0 slb0 low low vdd_precharge 0 precharge
Xsa0 sl0 slb0 low q0 vdd_senseamp 0 senseamp
Xwd0 low low bl0 blb0 vdd_wdriver 0 wdriver
Xl_q0 qload0 q0 vdd 0 sg13g2_inv_1
Xpre1 bl1 blb1 sl1 slb1 low low vdd_precharge 0 precharge
Xsa1 sl1 slb1 low q1 vdd_senseamp 0 senseamp
Xwd1 low low bl1 blb1 vdd_wdriver 0 wdriver
Xl_q1 qload1 q1 vdd 0 sg13g2_inv_1
Xpre2 bl2 blb2 sl2 slb2 low low vdd_precharge 0 precharge
Xsa2 sl2 slb2 low q2 vdd_senseamp 0 senseamp
Xwd2 low low bl2 blb2 vdd_wdriver 0 wdriver
Xl_q2 qload2 q2 vdd 0 sg13g2_inv_1
Xpre3 bl3 blb3 sl3 slb3 low low vdd_precharge 0 precharge
Xsa3 sl3 slb3 low q3 vdd_senseamp 0 senseamp
Xwd3 low low bl3 blb3 vdd_wdriver 0 wdriver
Xl_q3 qload3 q3 vdd 0 sg13g2_inv_1
Xpre4 bl4 blb4 sl4 slb4 low low vdd_precharge 0 precharge
Xsa4 sl4 slb4 low q4 vdd_senseamp 0 senseamp
Xwd4 low low bl4 blb4 vdd_wdriver 0 wdriver
Xl_q4 qload4 q4 vdd 0 sg13g2_inv_1
Xpre5 bl5 blb5 sl5 slb5 low low vdd_precharge 0 precharge
Xsa5 sl5 slb5 low q5 vdd_senseamp 0 senseamp
Xwd5 low low bl5 blb5 vdd_wdriver 0 wdriver
Xl_q5 qload5 q5 vdd 0 sg13g2_inv_1
Xpre6 bl6 blb6 sl6 slb6 low low vdd_precharge 0 precharge
Xsa6 sl6 slb6 low q6 vdd_senseamp 0 senseamp
Xwd6 low low bl6 blb6 vdd_wdriver 0 wdriver
Xl_q6 qload6 q6 vdd 0 sg13g2_inv_1
Xpre7 bl7 blb7 sl7 slb7 low low vdd_precharge 0 precharge
Xsa7 sl7 slb7 low q7 vdd_senseamp 0 senseamp
Xwd7 low low bl7 blb7 vdd_wdriver 0 wdriver
Xl_q7 qload7 q7 vdd 0 sg13g2_inv_1
Xpre8 bl8 blb8 sl8 slb8 low low vdd_precharge 0 precharge
Xsa8 sl8 slb8 low q8 vdd_senseamp 0 senseamp
Xwd8 low low bl8 blb8 vdd_wdriver 0 wdriver
Xl_q8 qload8 q8 vdd 0 sg13g2_inv_1
Xpre9 bl9 blb9 sl9 slb9 low low vdd_precharge 0 precharge
Xsa9 sl9 slb9 low q9 vdd_senseamp 0 senseamp
Xwd9 low low bl9 blb9 vdd_wdriver 0 wdriver
Xl_q9 qload9 q9 vdd 0 sg13g2_inv_1
Xpre10 bl10 blb10 sl10 slb10 low low vdd_precharge 0 precharge
Xsa10 sl10 slb10 low q10 vdd_senseamp 0 senseamp
Xwd10 low low bl10 blb10 vdd_wdriver 0 wdriver
Xl_q10 qload10 q10 vdd 0 sg13g2_inv_1
Xpre11 bl11 blb11 sl11 slb11 low low vdd_precharge 0 precharge
Xsa11 sl11 slb11 low q11 vdd_senseamp 0 senseamp
Xwd11 low low bl11 blb11 vdd_wdriver 0 wdriver
Xl_q11 qload11 q11 vdd 0 sg13g2_inv_1
Xpre12 bl12 blb12 sl12 slb12 low low vdd_precharge 0 precharge
Xsa12 sl12 slb12 low q12 vdd_senseamp 0 senseamp
Xwd12 low low bl12 blb12 vdd_wdriver 0 wdriver
Xl_q12 qload12 q12 vdd 0 sg13g2_inv_1
Xpre13 bl13 blb13 sl13 slb13 low low vdd_precharge 0 precharge
Xsa13 sl13 slb13 low q13 vdd_senseamp 0 senseamp
Xwd13 low low bl13 blb13 vdd_wdriver 0 wdriver
Xl_q13 qload13 q13 vdd 0 sg13g2_inv_1
Xpre14 bl14 blb14 sl14 slb14 low low vdd_precharge 0 precharge
Xsa14 sl14 slb14 low q14 vdd_senseamp 0 senseamp
Xwd14 low low bl14 blb14 vdd_wdriver 0 wdriver
Xl_q14 qload14 q14 vdd 0 sg13g2_inv_1
Xpre15 bl15 blb15 sl15 slb15 low low vdd_precharge 0 precharge
Xsa15 sl15 slb15 low q15 vdd_senseamp 0 senseamp
Xwd15 low low bl15 blb15 vdd_wdriver 0 wdriver
Xl_q15 qload15 q15 vdd 0 sg13g2_inv_1

* periphery, idle in dependable mode, reported beside the array
Xdec low low low low low low periphery_high low
+ wla0 wla1 wla2 wla3 wla4 wla5 wla6 wla7 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7
+ ctrlb0 ctrlb1 ctrlb2 ctrlb3 ctrlb4 ctrlb5 ctrlb6 ctrlb7 vdd_rowdec 0 rowdec
Xctl low low low low low low low low low low low low low low low low low low low low low low periphery_high low
+ x0 x1 x2 x3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 
+ wr wlen pchb isob sae wen vdd_ctrl 0 ctrl

.save v(vdd) i(varray) i(vprecharge) i(vsenseamp) i(vwdriver) i(vrowdec) i(vctrl)
* output latches alternate Q = 0 and Q = 1 across the columns; the latch has a
* balanced operating point, so each is set here and checked afterwards
.ic v(xsa0.rst)={vdd} v(xsa0.set)=0
.ic v(xsa1.rst)=0 v(xsa1.set)={vdd}
.ic v(xsa2.rst)={vdd} v(xsa2.set)=0
.ic v(xsa3.rst)=0 v(xsa3.set)={vdd}
.ic v(xsa4.rst)={vdd} v(xsa4.set)=0
.ic v(xsa5.rst)=0 v(xsa5.set)={vdd}
.ic v(xsa6.rst)={vdd} v(xsa6.set)=0
.ic v(xsa7.rst)=0 v(xsa7.set)={vdd}
.ic v(xsa8.rst)={vdd} v(xsa8.set)=0
.ic v(xsa9.rst)=0 v(xsa9.set)={vdd}
.ic v(xsa10.rst)={vdd} v(xsa10.set)=0
.ic v(xsa11.rst)=0 v(xsa11.set)={vdd}
.ic v(xsa12.rst)={vdd} v(xsa12.set)=0
.ic v(xsa13.rst)=0 v(xsa13.set)={vdd}
.ic v(xsa14.rst)={vdd} v(xsa14.set)=0
.ic v(xsa15.rst)=0 v(xsa15.set)={vdd}
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xarr.xr0c0.q) v(xarr.qb0_0) v(xarr.xr0c1.q) v(xarr.qb0_1) v(xarr.xr0c2.q) v(xarr.qb0_2) v(xarr.xr0c3.q) v(xarr.qb0_3)
.save v(xarr.xr0c4.q) v(xarr.qb0_4) v(xarr.xr0c5.q) v(xarr.qb0_5) v(xarr.xr0c6.q) v(xarr.qb0_6) v(xarr.xr0c7.q) v(xarr.qb0_7)
.save v(xarr.xr0c8.q) v(xarr.qb0_8) v(xarr.xr0c9.q) v(xarr.qb0_9) v(xarr.xr0c10.q) v(xarr.qb0_10) v(xarr.xr0c11.q) v(xarr.qb0_11)
.save v(xarr.xr0c12.q) v(xarr.qb0_12) v(xarr.xr0c13.q) v(xarr.qb0_13) v(xarr.xr0c14.q) v(xarr.qb0_14) v(xarr.xr0c15.q) v(xarr.qb0_15)
.save v(xarr.xr1c0.q) v(xarr.qb1_0) v(xarr.xr1c1.q) v(xarr.qb1_1) v(xarr.xr1c2.q) v(xarr.qb1_2) v(xarr.xr1c3.q) v(xarr.qb1_3)
.save v(xarr.xr1c4.q) v(xarr.qb1_4) v(xarr.xr1c5.q) v(xarr.qb1_5) v(xarr.xr1c6.q) v(xarr.qb1_6) v(xarr.xr1c7.q) v(xarr.qb1_7)
.save v(xarr.xr1c8.q) v(xarr.qb1_8) v(xarr.xr1c9.q) v(xarr.qb1_9) v(xarr.xr1c10.q) v(xarr.qb1_10) v(xarr.xr1c11.q) v(xarr.qb1_11)
.save v(xarr.xr1c12.q) v(xarr.qb1_12) v(xarr.xr1c13.q) v(xarr.qb1_13) v(xarr.xr1c14.q) v(xarr.qb1_14) v(xarr.xr1c15.q) v(xarr.qb1_15)
.save v(xarr.xr2c0.q) v(xarr.qb2_0) v(xarr.xr2c1.q) v(xarr.qb2_1) v(xarr.xr2c2.q) v(xarr.qb2_2) v(xarr.xr2c3.q) v(xarr.qb2_3)
.save v(xarr.xr2c4.q) v(xarr.qb2_4) v(xarr.xr2c5.q) v(xarr.qb2_5) v(xarr.xr2c6.q) v(xarr.qb2_6) v(xarr.xr2c7.q) v(xarr.qb2_7)
.save v(xarr.xr2c8.q) v(xarr.qb2_8) v(xarr.xr2c9.q) v(xarr.qb2_9) v(xarr.xr2c10.q) v(xarr.qb2_10) v(xarr.xr2c11.q) v(xarr.qb2_11)
.save v(xarr.xr2c12.q) v(xarr.qb2_12) v(xarr.xr2c13.q) v(xarr.qb2_13) v(xarr.xr2c14.q) v(xarr.qb2_14) v(xarr.xr2c15.q) v(xarr.qb2_15)
.save v(xarr.xr3c0.q) v(xarr.qb3_0) v(xarr.xr3c1.q) v(xarr.qb3_1) v(xarr.xr3c2.q) v(xarr.qb3_2) v(xarr.xr3c3.q) v(xarr.qb3_3)
.save v(xarr.xr3c4.q) v(xarr.qb3_4) v(xarr.xr3c5.q) v(xarr.qb3_5) v(xarr.xr3c6.q) v(xarr.qb3_6) v(xarr.xr3c7.q) v(xarr.qb3_7)
.save v(xarr.xr3c8.q) v(xarr.qb3_8) v(xarr.xr3c9.q) v(xarr.qb3_9) v(xarr.xr3c10.q) v(xarr.qb3_10) v(xarr.xr3c11.q) v(xarr.qb3_11)
.save v(xarr.xr3c12.q) v(xarr.qb3_12) v(xarr.xr3c13.q) v(xarr.qb3_13) v(xarr.xr3c14.q) v(xarr.qb3_14) v(xarr.xr3c15.q) v(xarr.qb3_15)
.save v(xarr.xr4c0.q) v(xarr.qb4_0) v(xarr.xr4c1.q) v(xarr.qb4_1) v(xarr.xr4c2.q) v(xarr.qb4_2) v(xarr.xr4c3.q) v(xarr.qb4_3)
.save v(xarr.xr4c4.q) v(xarr.qb4_4) v(xarr.xr4c5.q) v(xarr.qb4_5) v(xarr.xr4c6.q) v(xarr.qb4_6) v(xarr.xr4c7.q) v(xarr.qb4_7)
.save v(xarr.xr4c8.q) v(xarr.qb4_8) v(xarr.xr4c9.q) v(xarr.qb4_9) v(xarr.xr4c10.q) v(xarr.qb4_10) v(xarr.xr4c11.q) v(xarr.qb4_11)
.save v(xarr.xr4c12.q) v(xarr.qb4_12) v(xarr.xr4c13.q) v(xarr.qb4_13) v(xarr.xr4c14.q) v(xarr.qb4_14) v(xarr.xr4c15.q) v(xarr.qb4_15)
.save v(xarr.xr5c0.q) v(xarr.qb5_0) v(xarr.xr5c1.q) v(xarr.qb5_1) v(xarr.xr5c2.q) v(xarr.qb5_2) v(xarr.xr5c3.q) v(xarr.qb5_3)
.save v(xarr.xr5c4.q) v(xarr.qb5_4) v(xarr.xr5c5.q) v(xarr.qb5_5) v(xarr.xr5c6.q) v(xarr.qb5_6) v(xarr.xr5c7.q) v(xarr.qb5_7)
.save v(xarr.xr5c8.q) v(xarr.qb5_8) v(xarr.xr5c9.q) v(xarr.qb5_9) v(xarr.xr5c10.q) v(xarr.qb5_10) v(xarr.xr5c11.q) v(xarr.qb5_11)
.save v(xarr.xr5c12.q) v(xarr.qb5_12) v(xarr.xr5c13.q) v(xarr.qb5_13) v(xarr.xr5c14.q) v(xarr.qb5_14) v(xarr.xr5c15.q) v(xarr.qb5_15)
.save v(xarr.xr6c0.q) v(xarr.qb6_0) v(xarr.xr6c1.q) v(xarr.qb6_1) v(xarr.xr6c2.q) v(xarr.qb6_2) v(xarr.xr6c3.q) v(xarr.qb6_3)
.save v(xarr.xr6c4.q) v(xarr.qb6_4) v(xarr.xr6c5.q) v(xarr.qb6_5) v(xarr.xr6c6.q) v(xarr.qb6_6) v(xarr.xr6c7.q) v(xarr.qb6_7)
.save v(xarr.xr6c8.q) v(xarr.qb6_8) v(xarr.xr6c9.q) v(xarr.qb6_9) v(xarr.xr6c10.q) v(xarr.qb6_10) v(xarr.xr6c11.q) v(xarr.qb6_11)
.save v(xarr.xr6c12.q) v(xarr.qb6_12) v(xarr.xr6c13.q) v(xarr.qb6_13) v(xarr.xr6c14.q) v(xarr.qb6_14) v(xarr.xr6c15.q) v(xarr.qb6_15)
.save v(xarr.xr7c0.q) v(xarr.qb7_0) v(xarr.xr7c1.q) v(xarr.qb7_1) v(xarr.xr7c2.q) v(xarr.qb7_2) v(xarr.xr7c3.q) v(xarr.qb7_3)
.save v(xarr.xr7c4.q) v(xarr.qb7_4) v(xarr.xr7c5.q) v(xarr.qb7_5) v(xarr.xr7c6.q) v(xarr.qb7_6) v(xarr.xr7c7.q) v(xarr.qb7_7)
.save v(xarr.xr7c8.q) v(xarr.qb7_8) v(xarr.xr7c9.q) v(xarr.qb7_9) v(xarr.xr7c10.q) v(xarr.qb7_10) v(xarr.xr7c11.q) v(xarr.qb7_11)
.save v(xarr.xr7c12.q) v(xarr.qb7_12) v(xarr.xr7c13.q) v(xarr.qb7_13) v(xarr.xr7c14.q) v(xarr.qb7_14) v(xarr.xr7c15.q) v(xarr.qb7_15)
.save v(xarr.xr8c0.q) v(xarr.qb8_0) v(xarr.xr8c1.q) v(xarr.qb8_1) v(xarr.xr8c2.q) v(xarr.qb8_2) v(xarr.xr8c3.q) v(xarr.qb8_3)
.save v(xarr.xr8c4.q) v(xarr.qb8_4) v(xarr.xr8c5.q) v(xarr.qb8_5) v(xarr.xr8c6.q) v(xarr.qb8_6) v(xarr.xr8c7.q) v(xarr.qb8_7)
.save v(xarr.xr8c8.q) v(xarr.qb8_8) v(xarr.xr8c9.q) v(xarr.qb8_9) v(xarr.xr8c10.q) v(xarr.qb8_10) v(xarr.xr8c11.q) v(xarr.qb8_11)
.save v(xarr.xr8c12.q) v(xarr.qb8_12) v(xarr.xr8c13.q) v(xarr.qb8_13) v(xarr.xr8c14.q) v(xarr.qb8_14) v(xarr.xr8c15.q) v(xarr.qb8_15)
.save v(xarr.xr9c0.q) v(xarr.qb9_0) v(xarr.xr9c1.q) v(xarr.qb9_1) v(xarr.xr9c2.q) v(xarr.qb9_2) v(xarr.xr9c3.q) v(xarr.qb9_3)
.save v(xarr.xr9c4.q) v(xarr.qb9_4) v(xarr.xr9c5.q) v(xarr.qb9_5) v(xarr.xr9c6.q) v(xarr.qb9_6) v(xarr.xr9c7.q) v(xarr.qb9_7)
.save v(xarr.xr9c8.q) v(xarr.qb9_8) v(xarr.xr9c9.q) v(xarr.qb9_9) v(xarr.xr9c10.q) v(xarr.qb9_10) v(xarr.xr9c11.q) v(xarr.qb9_11)
.save v(xarr.xr9c12.q) v(xarr.qb9_12) v(xarr.xr9c13.q) v(xarr.qb9_13) v(xarr.xr9c14.q) v(xarr.qb9_14) v(xarr.xr9c15.q) v(xarr.qb9_15)
.save v(xarr.xr10c0.q) v(xarr.qb10_0) v(xarr.xr10c1.q) v(xarr.qb10_1) v(xarr.xr10c2.q) v(xarr.qb10_2) v(xarr.xr10c3.q) v(xarr.qb10_3)
.save v(xarr.xr10c4.q) v(xarr.qb10_4) v(xarr.xr10c5.q) v(xarr.qb10_5) v(xarr.xr10c6.q) v(xarr.qb10_6) v(xarr.xr10c7.q) v(xarr.qb10_7)
.save v(xarr.xr10c8.q) v(xarr.qb10_8) v(xarr.xr10c9.q) v(xarr.qb10_9) v(xarr.xr10c10.q) v(xarr.qb10_10) v(xarr.xr10c11.q) v(xarr.qb10_11)
.save v(xarr.xr10c12.q) v(xarr.qb10_12) v(xarr.xr10c13.q) v(xarr.qb10_13) v(xarr.xr10c14.q) v(xarr.qb10_14) v(xarr.xr10c15.q) v(xarr.qb10_15)
.save v(xarr.xr11c0.q) v(xarr.qb11_0) v(xarr.xr11c1.q) v(xarr.qb11_1) v(xarr.xr11c2.q) v(xarr.qb11_2) v(xarr.xr11c3.q) v(xarr.qb11_3)
.save v(xarr.xr11c4.q) v(xarr.qb11_4) v(xarr.xr11c5.q) v(xarr.qb11_5) v(xarr.xr11c6.q) v(xarr.qb11_6) v(xarr.xr11c7.q) v(xarr.qb11_7)
.save v(xarr.xr11c8.q) v(xarr.qb11_8) v(xarr.xr11c9.q) v(xarr.qb11_9) v(xarr.xr11c10.q) v(xarr.qb11_10) v(xarr.xr11c11.q) v(xarr.qb11_11)
.save v(xarr.xr11c12.q) v(xarr.qb11_12) v(xarr.xr11c13.q) v(xarr.qb11_13) v(xarr.xr11c14.q) v(xarr.qb11_14) v(xarr.xr11c15.q) v(xarr.qb11_15)
.save v(xarr.xr12c0.q) v(xarr.qb12_0) v(xarr.xr12c1.q) v(xarr.qb12_1) v(xarr.xr12c2.q) v(xarr.qb12_2) v(xarr.xr12c3.q) v(xarr.qb12_3)
.save v(xarr.xr12c4.q) v(xarr.qb12_4) v(xarr.xr12c5.q) v(xarr.qb12_5) v(xarr.xr12c6.q) v(xarr.qb12_6) v(xarr.xr12c7.q) v(xarr.qb12_7)
.save v(xarr.xr12c8.q) v(xarr.qb12_8) v(xarr.xr12c9.q) v(xarr.qb12_9) v(xarr.xr12c10.q) v(xarr.qb12_10) v(xarr.xr12c11.q) v(xarr.qb12_11)
.save v(xarr.xr12c12.q) v(xarr.qb12_12) v(xarr.xr12c13.q) v(xarr.qb12_13) v(xarr.xr12c14.q) v(xarr.qb12_14) v(xarr.xr12c15.q) v(xarr.qb12_15)
.save v(xarr.xr13c0.q) v(xarr.qb13_0) v(xarr.xr13c1.q) v(xarr.qb13_1) v(xarr.xr13c2.q) v(xarr.qb13_2) v(xarr.xr13c3.q) v(xarr.qb13_3)
.save v(xarr.xr13c4.q) v(xarr.qb13_4) v(xarr.xr13c5.q) v(xarr.qb13_5) v(xarr.xr13c6.q) v(xarr.qb13_6) v(xarr.xr13c7.q) v(xarr.qb13_7)
.save v(xarr.xr13c8.q) v(xarr.qb13_8) v(xarr.xr13c9.q) v(xarr.qb13_9) v(xarr.xr13c10.q) v(xarr.qb13_10) v(xarr.xr13c11.q) v(xarr.qb13_11)
.save v(xarr.xr13c12.q) v(xarr.qb13_12) v(xarr.xr13c13.q) v(xarr.qb13_13) v(xarr.xr13c14.q) v(xarr.qb13_14) v(xarr.xr13c15.q) v(xarr.qb13_15)
.save v(xarr.xr14c0.q) v(xarr.qb14_0) v(xarr.xr14c1.q) v(xarr.qb14_1) v(xarr.xr14c2.q) v(xarr.qb14_2) v(xarr.xr14c3.q) v(xarr.qb14_3)
.save v(xarr.xr14c4.q) v(xarr.qb14_4) v(xarr.xr14c5.q) v(xarr.qb14_5) v(xarr.xr14c6.q) v(xarr.qb14_6) v(xarr.xr14c7.q) v(xarr.qb14_7)
.save v(xarr.xr14c8.q) v(xarr.qb14_8) v(xarr.xr14c9.q) v(xarr.qb14_9) v(xarr.xr14c10.q) v(xarr.qb14_10) v(xarr.xr14c11.q) v(xarr.qb14_11)
.save v(xarr.xr14c12.q) v(xarr.qb14_12) v(xarr.xr14c13.q) v(xarr.qb14_13) v(xarr.xr14c14.q) v(xarr.qb14_14) v(xarr.xr14c15.q) v(xarr.qb14_15)
.save v(xarr.xr15c0.q) v(xarr.qb15_0) v(xarr.xr15c1.q) v(xarr.qb15_1) v(xarr.xr15c2.q) v(xarr.qb15_2) v(xarr.xr15c3.q) v(xarr.qb15_3)
.save v(xarr.xr15c4.q) v(xarr.qb15_4) v(xarr.xr15c5.q) v(xarr.qb15_5) v(xarr.xr15c6.q) v(xarr.qb15_6) v(xarr.xr15c7.q) v(xarr.qb15_7)
.save v(xarr.xr15c8.q) v(xarr.qb15_8) v(xarr.xr15c9.q) v(xarr.qb15_9) v(xarr.xr15c10.q) v(xarr.qb15_10) v(xarr.xr15c11.q) v(xarr.qb15_11)
.save v(xarr.xr15c12.q) v(xarr.qb15_12) v(xarr.xr15c13.q) v(xarr.qb15_13) v(xarr.xr15c14.q) v(xarr.qb15_14) v(xarr.xr15c15.q) v(xarr.qb15_15)
.tran 10p 20n 0 200p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata leakage.txt v(vdd) i(varray) i(vprecharge) i(vsenseamp) i(vwdriver) i(vrowdec) i(vctrl)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xarr.xr0c0.q) v(xarr.qb0_0) v(xarr.xr0c1.q) v(xarr.qb0_1) v(xarr.xr0c2.q) v(xarr.qb0_2) v(xarr.xr0c3.q) v(xarr.qb0_3)
+ v(xarr.xr0c4.q) v(xarr.qb0_4) v(xarr.xr0c5.q) v(xarr.qb0_5) v(xarr.xr0c6.q) v(xarr.qb0_6) v(xarr.xr0c7.q) v(xarr.qb0_7)
+ v(xarr.xr0c8.q) v(xarr.qb0_8) v(xarr.xr0c9.q) v(xarr.qb0_9) v(xarr.xr0c10.q) v(xarr.qb0_10) v(xarr.xr0c11.q) v(xarr.qb0_11)
+ v(xarr.xr0c12.q) v(xarr.qb0_12) v(xarr.xr0c13.q) v(xarr.qb0_13) v(xarr.xr0c14.q) v(xarr.qb0_14) v(xarr.xr0c15.q) v(xarr.qb0_15)
+ v(xarr.xr1c0.q) v(xarr.qb1_0) v(xarr.xr1c1.q) v(xarr.qb1_1) v(xarr.xr1c2.q) v(xarr.qb1_2) v(xarr.xr1c3.q) v(xarr.qb1_3)
+ v(xarr.xr1c4.q) v(xarr.qb1_4) v(xarr.xr1c5.q) v(xarr.qb1_5) v(xarr.xr1c6.q) v(xarr.qb1_6) v(xarr.xr1c7.q) v(xarr.qb1_7)
+ v(xarr.xr1c8.q) v(xarr.qb1_8) v(xarr.xr1c9.q) v(xarr.qb1_9) v(xarr.xr1c10.q) v(xarr.qb1_10) v(xarr.xr1c11.q) v(xarr.qb1_11)
+ v(xarr.xr1c12.q) v(xarr.qb1_12) v(xarr.xr1c13.q) v(xarr.qb1_13) v(xarr.xr1c14.q) v(xarr.qb1_14) v(xarr.xr1c15.q) v(xarr.qb1_15)
+ v(xarr.xr2c0.q) v(xarr.qb2_0) v(xarr.xr2c1.q) v(xarr.qb2_1) v(xarr.xr2c2.q) v(xarr.qb2_2) v(xarr.xr2c3.q) v(xarr.qb2_3)
+ v(xarr.xr2c4.q) v(xarr.qb2_4) v(xarr.xr2c5.q) v(xarr.qb2_5) v(xarr.xr2c6.q) v(xarr.qb2_6) v(xarr.xr2c7.q) v(xarr.qb2_7)
+ v(xarr.xr2c8.q) v(xarr.qb2_8) v(xarr.xr2c9.q) v(xarr.qb2_9) v(xarr.xr2c10.q) v(xarr.qb2_10) v(xarr.xr2c11.q) v(xarr.qb2_11)
+ v(xarr.xr2c12.q) v(xarr.qb2_12) v(xarr.xr2c13.q) v(xarr.qb2_13) v(xarr.xr2c14.q) v(xarr.qb2_14) v(xarr.xr2c15.q) v(xarr.qb2_15)
+ v(xarr.xr3c0.q) v(xarr.qb3_0) v(xarr.xr3c1.q) v(xarr.qb3_1) v(xarr.xr3c2.q) v(xarr.qb3_2) v(xarr.xr3c3.q) v(xarr.qb3_3)
+ v(xarr.xr3c4.q) v(xarr.qb3_4) v(xarr.xr3c5.q) v(xarr.qb3_5) v(xarr.xr3c6.q) v(xarr.qb3_6) v(xarr.xr3c7.q) v(xarr.qb3_7)
+ v(xarr.xr3c8.q) v(xarr.qb3_8) v(xarr.xr3c9.q) v(xarr.qb3_9) v(xarr.xr3c10.q) v(xarr.qb3_10) v(xarr.xr3c11.q) v(xarr.qb3_11)
+ v(xarr.xr3c12.q) v(xarr.qb3_12) v(xarr.xr3c13.q) v(xarr.qb3_13) v(xarr.xr3c14.q) v(xarr.qb3_14) v(xarr.xr3c15.q) v(xarr.qb3_15)
+ v(xarr.xr4c0.q) v(xarr.qb4_0) v(xarr.xr4c1.q) v(xarr.qb4_1) v(xarr.xr4c2.q) v(xarr.qb4_2) v(xarr.xr4c3.q) v(xarr.qb4_3)
+ v(xarr.xr4c4.q) v(xarr.qb4_4) v(xarr.xr4c5.q) v(xarr.qb4_5) v(xarr.xr4c6.q) v(xarr.qb4_6) v(xarr.xr4c7.q) v(xarr.qb4_7)
+ v(xarr.xr4c8.q) v(xarr.qb4_8) v(xarr.xr4c9.q) v(xarr.qb4_9) v(xarr.xr4c10.q) v(xarr.qb4_10) v(xarr.xr4c11.q) v(xarr.qb4_11)
+ v(xarr.xr4c12.q) v(xarr.qb4_12) v(xarr.xr4c13.q) v(xarr.qb4_13) v(xarr.xr4c14.q) v(xarr.qb4_14) v(xarr.xr4c15.q) v(xarr.qb4_15)
+ v(xarr.xr5c0.q) v(xarr.qb5_0) v(xarr.xr5c1.q) v(xarr.qb5_1) v(xarr.xr5c2.q) v(xarr.qb5_2) v(xarr.xr5c3.q) v(xarr.qb5_3)
+ v(xarr.xr5c4.q) v(xarr.qb5_4) v(xarr.xr5c5.q) v(xarr.qb5_5) v(xarr.xr5c6.q) v(xarr.qb5_6) v(xarr.xr5c7.q) v(xarr.qb5_7)
+ v(xarr.xr5c8.q) v(xarr.qb5_8) v(xarr.xr5c9.q) v(xarr.qb5_9) v(xarr.xr5c10.q) v(xarr.qb5_10) v(xarr.xr5c11.q) v(xarr.qb5_11)
+ v(xarr.xr5c12.q) v(xarr.qb5_12) v(xarr.xr5c13.q) v(xarr.qb5_13) v(xarr.xr5c14.q) v(xarr.qb5_14) v(xarr.xr5c15.q) v(xarr.qb5_15)
+ v(xarr.xr6c0.q) v(xarr.qb6_0) v(xarr.xr6c1.q) v(xarr.qb6_1) v(xarr.xr6c2.q) v(xarr.qb6_2) v(xarr.xr6c3.q) v(xarr.qb6_3)
+ v(xarr.xr6c4.q) v(xarr.qb6_4) v(xarr.xr6c5.q) v(xarr.qb6_5) v(xarr.xr6c6.q) v(xarr.qb6_6) v(xarr.xr6c7.q) v(xarr.qb6_7)
+ v(xarr.xr6c8.q) v(xarr.qb6_8) v(xarr.xr6c9.q) v(xarr.qb6_9) v(xarr.xr6c10.q) v(xarr.qb6_10) v(xarr.xr6c11.q) v(xarr.qb6_11)
+ v(xarr.xr6c12.q) v(xarr.qb6_12) v(xarr.xr6c13.q) v(xarr.qb6_13) v(xarr.xr6c14.q) v(xarr.qb6_14) v(xarr.xr6c15.q) v(xarr.qb6_15)
+ v(xarr.xr7c0.q) v(xarr.qb7_0) v(xarr.xr7c1.q) v(xarr.qb7_1) v(xarr.xr7c2.q) v(xarr.qb7_2) v(xarr.xr7c3.q) v(xarr.qb7_3)
+ v(xarr.xr7c4.q) v(xarr.qb7_4) v(xarr.xr7c5.q) v(xarr.qb7_5) v(xarr.xr7c6.q) v(xarr.qb7_6) v(xarr.xr7c7.q) v(xarr.qb7_7)
+ v(xarr.xr7c8.q) v(xarr.qb7_8) v(xarr.xr7c9.q) v(xarr.qb7_9) v(xarr.xr7c10.q) v(xarr.qb7_10) v(xarr.xr7c11.q) v(xarr.qb7_11)
+ v(xarr.xr7c12.q) v(xarr.qb7_12) v(xarr.xr7c13.q) v(xarr.qb7_13) v(xarr.xr7c14.q) v(xarr.qb7_14) v(xarr.xr7c15.q) v(xarr.qb7_15)
+ v(xarr.xr8c0.q) v(xarr.qb8_0) v(xarr.xr8c1.q) v(xarr.qb8_1) v(xarr.xr8c2.q) v(xarr.qb8_2) v(xarr.xr8c3.q) v(xarr.qb8_3)
+ v(xarr.xr8c4.q) v(xarr.qb8_4) v(xarr.xr8c5.q) v(xarr.qb8_5) v(xarr.xr8c6.q) v(xarr.qb8_6) v(xarr.xr8c7.q) v(xarr.qb8_7)
+ v(xarr.xr8c8.q) v(xarr.qb8_8) v(xarr.xr8c9.q) v(xarr.qb8_9) v(xarr.xr8c10.q) v(xarr.qb8_10) v(xarr.xr8c11.q) v(xarr.qb8_11)
+ v(xarr.xr8c12.q) v(xarr.qb8_12) v(xarr.xr8c13.q) v(xarr.qb8_13) v(xarr.xr8c14.q) v(xarr.qb8_14) v(xarr.xr8c15.q) v(xarr.qb8_15)
+ v(xarr.xr9c0.q) v(xarr.qb9_0) v(xarr.xr9c1.q) v(xarr.qb9_1) v(xarr.xr9c2.q) v(xarr.qb9_2) v(xarr.xr9c3.q) v(xarr.qb9_3)
+ v(xarr.xr9c4.q) v(xarr.qb9_4) v(xarr.xr9c5.q) v(xarr.qb9_5) v(xarr.xr9c6.q) v(xarr.qb9_6) v(xarr.xr9c7.q) v(xarr.qb9_7)
+ v(xarr.xr9c8.q) v(xarr.qb9_8) v(xarr.xr9c9.q) v(xarr.qb9_9) v(xarr.xr9c10.q) v(xarr.qb9_10) v(xarr.xr9c11.q) v(xarr.qb9_11)
+ v(xarr.xr9c12.q) v(xarr.qb9_12) v(xarr.xr9c13.q) v(xarr.qb9_13) v(xarr.xr9c14.q) v(xarr.qb9_14) v(xarr.xr9c15.q) v(xarr.qb9_15)
+ v(xarr.xr10c0.q) v(xarr.qb10_0) v(xarr.xr10c1.q) v(xarr.qb10_1) v(xarr.xr10c2.q) v(xarr.qb10_2) v(xarr.xr10c3.q) v(xarr.qb10_3)
+ v(xarr.xr10c4.q) v(xarr.qb10_4) v(xarr.xr10c5.q) v(xarr.qb10_5) v(xarr.xr10c6.q) v(xarr.qb10_6) v(xarr.xr10c7.q) v(xarr.qb10_7)
+ v(xarr.xr10c8.q) v(xarr.qb10_8) v(xarr.xr10c9.q) v(xarr.qb10_9) v(xarr.xr10c10.q) v(xarr.qb10_10) v(xarr.xr10c11.q) v(xarr.qb10_11)
+ v(xarr.xr10c12.q) v(xarr.qb10_12) v(xarr.xr10c13.q) v(xarr.qb10_13) v(xarr.xr10c14.q) v(xarr.qb10_14) v(xarr.xr10c15.q) v(xarr.qb10_15)
+ v(xarr.xr11c0.q) v(xarr.qb11_0) v(xarr.xr11c1.q) v(xarr.qb11_1) v(xarr.xr11c2.q) v(xarr.qb11_2) v(xarr.xr11c3.q) v(xarr.qb11_3)
+ v(xarr.xr11c4.q) v(xarr.qb11_4) v(xarr.xr11c5.q) v(xarr.qb11_5) v(xarr.xr11c6.q) v(xarr.qb11_6) v(xarr.xr11c7.q) v(xarr.qb11_7)
+ v(xarr.xr11c8.q) v(xarr.qb11_8) v(xarr.xr11c9.q) v(xarr.qb11_9) v(xarr.xr11c10.q) v(xarr.qb11_10) v(xarr.xr11c11.q) v(xarr.qb11_11)
+ v(xarr.xr11c12.q) v(xarr.qb11_12) v(xarr.xr11c13.q) v(xarr.qb11_13) v(xarr.xr11c14.q) v(xarr.qb11_14) v(xarr.xr11c15.q) v(xarr.qb11_15)
+ v(xarr.xr12c0.q) v(xarr.qb12_0) v(xarr.xr12c1.q) v(xarr.qb12_1) v(xarr.xr12c2.q) v(xarr.qb12_2) v(xarr.xr12c3.q) v(xarr.qb12_3)
+ v(xarr.xr12c4.q) v(xarr.qb12_4) v(xarr.xr12c5.q) v(xarr.qb12_5) v(xarr.xr12c6.q) v(xarr.qb12_6) v(xarr.xr12c7.q) v(xarr.qb12_7)
+ v(xarr.xr12c8.q) v(xarr.qb12_8) v(xarr.xr12c9.q) v(xarr.qb12_9) v(xarr.xr12c10.q) v(xarr.qb12_10) v(xarr.xr12c11.q) v(xarr.qb12_11)
+ v(xarr.xr12c12.q) v(xarr.qb12_12) v(xarr.xr12c13.q) v(xarr.qb12_13) v(xarr.xr12c14.q) v(xarr.qb12_14) v(xarr.xr12c15.q) v(xarr.qb12_15)
+ v(xarr.xr13c0.q) v(xarr.qb13_0) v(xarr.xr13c1.q) v(xarr.qb13_1) v(xarr.xr13c2.q) v(xarr.qb13_2) v(xarr.xr13c3.q) v(xarr.qb13_3)
+ v(xarr.xr13c4.q) v(xarr.qb13_4) v(xarr.xr13c5.q) v(xarr.qb13_5) v(xarr.xr13c6.q) v(xarr.qb13_6) v(xarr.xr13c7.q) v(xarr.qb13_7)
+ v(xarr.xr13c8.q) v(xarr.qb13_8) v(xarr.xr13c9.q) v(xarr.qb13_9) v(xarr.xr13c10.q) v(xarr.qb13_10) v(xarr.xr13c11.q) v(xarr.qb13_11)
+ v(xarr.xr13c12.q) v(xarr.qb13_12) v(xarr.xr13c13.q) v(xarr.qb13_13) v(xarr.xr13c14.q) v(xarr.qb13_14) v(xarr.xr13c15.q) v(xarr.qb13_15)
+ v(xarr.xr14c0.q) v(xarr.qb14_0) v(xarr.xr14c1.q) v(xarr.qb14_1) v(xarr.xr14c2.q) v(xarr.qb14_2) v(xarr.xr14c3.q) v(xarr.qb14_3)
+ v(xarr.xr14c4.q) v(xarr.qb14_4) v(xarr.xr14c5.q) v(xarr.qb14_5) v(xarr.xr14c6.q) v(xarr.qb14_6) v(xarr.xr14c7.q) v(xarr.qb14_7)
+ v(xarr.xr14c8.q) v(xarr.qb14_8) v(xarr.xr14c9.q) v(xarr.qb14_9) v(xarr.xr14c10.q) v(xarr.qb14_10) v(xarr.xr14c11.q) v(xarr.qb14_11)
+ v(xarr.xr14c12.q) v(xarr.qb14_12) v(xarr.xr14c13.q) v(xarr.qb14_13) v(xarr.xr14c14.q) v(xarr.qb14_14) v(xarr.xr14c15.q) v(xarr.qb14_15)
+ v(xarr.xr15c0.q) v(xarr.qb15_0) v(xarr.xr15c1.q) v(xarr.qb15_1) v(xarr.xr15c2.q) v(xarr.qb15_2) v(xarr.xr15c3.q) v(xarr.qb15_3)
+ v(xarr.xr15c4.q) v(xarr.qb15_4) v(xarr.xr15c5.q) v(xarr.qb15_5) v(xarr.xr15c6.q) v(xarr.qb15_6) v(xarr.xr15c7.q) v(xarr.qb15_7)
+ v(xarr.xr15c8.q) v(xarr.qb15_8) v(xarr.xr15c9.q) v(xarr.qb15_9) v(xarr.xr15c10.q) v(xarr.qb15_10) v(xarr.xr15c11.q) v(xarr.qb15_11)
+ v(xarr.xr15c12.q) v(xarr.qb15_12) v(xarr.xr15c13.q) v(xarr.qb15_13) v(xarr.xr15c14.q) v(xarr.qb15_14) v(xarr.xr15c15.q) v(xarr.qb15_15)
quit
.endc
.end

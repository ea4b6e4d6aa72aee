* Dattwin column write and equalise on the drawn array's bitlines
.include bench/stim/array_checkerboard.ic
.csparam vdd_cs={vdd}

VDD vdd 0 {vdd}

* precharge off, write a word into row 0 against its stored one, precharge and equalise
Vs_pchb pchb_src 0 pwl(0 0 0.9n 0 1.0n {vdd} 3.4n {vdd} 3.5n 0)
Vs_wenb wenb_src 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 2.9n 0 3.0n {vdd})
Vs_wla0 wla0_src 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.9n {vdd} 3.0n 0)
Vs_low low_src 0 0
Vs_high high_src 0 {vdd}

* wordline pull-up as in the array_bitline bench; idle lines held as rowdec holds them,
* ties off
Xb_wla0 wla0 wla0_src vdd 0 sg13g2_buf_8
Xb_wlb0 wlb0 low_src vdd 0 sg13g2_buf_4
Xb_ctrlb0 ctrlb0 high_src vdd 0 sg13g2_buf_1
Xb_wla1 wla1 low_src vdd 0 sg13g2_buf_4
Xb_wlb1 wlb1 low_src vdd 0 sg13g2_buf_4
Xb_ctrlb1 ctrlb1 high_src vdd 0 sg13g2_buf_1
Xb_wla2 wla2 low_src vdd 0 sg13g2_buf_4
Xb_wlb2 wlb2 low_src vdd 0 sg13g2_buf_4
Xb_ctrlb2 ctrlb2 high_src vdd 0 sg13g2_buf_1
Xb_wla3 wla3 low_src vdd 0 sg13g2_buf_4
Xb_wlb3 wlb3 low_src vdd 0 sg13g2_buf_4
Xb_ctrlb3 ctrlb3 high_src vdd 0 sg13g2_buf_1
Xb_wla4 wla4 low_src vdd 0 sg13g2_buf_4
Xb_wlb4 wlb4 low_src vdd 0 sg13g2_buf_4
Xb_ctrlb4 ctrlb4 high_src vdd 0 sg13g2_buf_1
Xb_wla5 wla5 low_src vdd 0 sg13g2_buf_4
Xb_wlb5 wlb5 low_src vdd 0 sg13g2_buf_4
Xb_ctrlb5 ctrlb5 high_src vdd 0 sg13g2_buf_1
Xb_wla6 wla6 low_src vdd 0 sg13g2_buf_4
Xb_wlb6 wlb6 low_src vdd 0 sg13g2_buf_4
Xb_ctrlb6 ctrlb6 high_src vdd 0 sg13g2_buf_1
Xb_wla7 wla7 low_src vdd 0 sg13g2_buf_4
Xb_wlb7 wlb7 low_src vdd 0 sg13g2_buf_4
Xb_ctrlb7 ctrlb7 high_src vdd 0 sg13g2_buf_1

* column controls; WEN from two NOR2 cells in parallel, as ctrl drives it
Xb_pchb pchb pchb_src vdd 0 sg13g2_buf_2
Xb_isob isob high_src vdd 0 sg13g2_buf_2
Xb_sae sae low_src vdd 0 sg13g2_buf_2
Xwen wen wenb_src low_src vdd 0 sg13g2_nor2_2
Xwef wen wenb_src low_src vdd 0 sg13g2_nor2_2
Cl_wen wen 0 10f

* The word is the inverse of row 0's checkerboard, so every column writes against
* its cell: DL low writes 0 onto BL (odd columns), DL high writes 1 (even columns).
Xb_dl0 dl0 high_src vdd 0 sg13g2_buf_2
Xb_dl1 dl1 low_src vdd 0 sg13g2_buf_2
Xb_dl2 dl2 high_src vdd 0 sg13g2_buf_2
Xb_dl3 dl3 low_src vdd 0 sg13g2_buf_2
Xb_dl4 dl4 high_src vdd 0 sg13g2_buf_2
Xb_dl5 dl5 low_src vdd 0 sg13g2_buf_2
Xb_dl6 dl6 high_src vdd 0 sg13g2_buf_2
Xb_dl7 dl7 low_src vdd 0 sg13g2_buf_2
Xb_dl8 dl8 high_src vdd 0 sg13g2_buf_2
Xb_dl9 dl9 low_src vdd 0 sg13g2_buf_2
Xb_dl10 dl10 high_src vdd 0 sg13g2_buf_2
Xb_dl11 dl11 low_src vdd 0 sg13g2_buf_2
Xb_dl12 dl12 high_src vdd 0 sg13g2_buf_2
Xb_dl13 dl13 low_src vdd 0 sg13g2_buf_2
Xb_dl14 dl14 high_src vdd 0 sg13g2_buf_2
Xb_dl15 dl15 low_src vdd 0 sg13g2_buf_2

Xarr
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wla0 wla1 wla2 wla3 wla4 wla5 wla6 wla7
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7
+ ctrlb0 ctrlb1 ctrlb2 ctrlb3 ctrlb4 ctrlb5 ctrlb6 ctrlb7 vdd 0 array7t

* columns
Xpre0 bl0 blb0 sl0 slb0 pchb isob vdd 0 precharge
Xsa0 sl0 slb0 sae q0 vdd 0 senseamp
Xwd0 dl0 wen bl0 blb0 vdd 0 wdriver
Xl_q0 qload0 q0 vdd 0 sg13g2_inv_1
Cl_q0 q0 0 10f
Xpre1 bl1 blb1 sl1 slb1 pchb isob vdd 0 precharge
Xsa1 sl1 slb1 sae q1 vdd 0 senseamp
Xwd1 dl1 wen bl1 blb1 vdd 0 wdriver
Xl_q1 qload1 q1 vdd 0 sg13g2_inv_1
Cl_q1 q1 0 10f
Xpre2 bl2 blb2 sl2 slb2 pchb isob vdd 0 precharge
Xsa2 sl2 slb2 sae q2 vdd 0 senseamp
Xwd2 dl2 wen bl2 blb2 vdd 0 wdriver
Xl_q2 qload2 q2 vdd 0 sg13g2_inv_1
Cl_q2 q2 0 10f
Xpre3 bl3 blb3 sl3 slb3 pchb isob vdd 0 precharge
Xsa3 sl3 slb3 sae q3 vdd 0 senseamp
Xwd3 dl3 wen bl3 blb3 vdd 0 wdriver
Xl_q3 qload3 q3 vdd 0 sg13g2_inv_1
Cl_q3 q3 0 10f
Xpre4 bl4 blb4 sl4 slb4 pchb isob vdd 0 precharge
Xsa4 sl4 slb4 sae q4 vdd 0 senseamp
Xwd4 dl4 wen bl4 blb4 vdd 0 wdriver
Xl_q4 qload4 q4 vdd 0 sg13g2_inv_1
Cl_q4 q4 0 10f
Xpre5 bl5 blb5 sl5 slb5 pchb isob vdd 0 precharge
Xsa5 sl5 slb5 sae q5 vdd 0 senseamp
Xwd5 dl5 wen bl5 blb5 vdd 0 wdriver
Xl_q5 qload5 q5 vdd 0 sg13g2_inv_1
Cl_q5 q5 0 10f
Xpre6 bl6 blb6 sl6 slb6 pchb isob vdd 0 precharge
Xsa6 sl6 slb6 sae q6 vdd 0 senseamp
Xwd6 dl6 wen bl6 blb6 vdd 0 wdriver
Xl_q6 qload6 q6 vdd 0 sg13g2_inv_1
Cl_q6 q6 0 10f
Xpre7 bl7 blb7 sl7 slb7 pchb isob vdd 0 precharge
Xsa7 sl7 slb7 sae q7 vdd 0 senseamp
Xwd7 dl7 wen bl7 blb7 vdd 0 wdriver
Xl_q7 qload7 q7 vdd 0 sg13g2_inv_1
Cl_q7 q7 0 10f
Xpre8 bl8 blb8 sl8 slb8 pchb isob vdd 0 precharge
Xsa8 sl8 slb8 sae q8 vdd 0 senseamp
Xwd8 dl8 wen bl8 blb8 vdd 0 wdriver
Xl_q8 qload8 q8 vdd 0 sg13g2_inv_1
Cl_q8 q8 0 10f
Xpre9 bl9 blb9 sl9 slb9 pchb isob vdd 0 precharge
Xsa9 sl9 slb9 sae q9 vdd 0 senseamp
Xwd9 dl9 wen bl9 blb9 vdd 0 wdriver
Xl_q9 qload9 q9 vdd 0 sg13g2_inv_1
Cl_q9 q9 0 10f
Xpre10 bl10 blb10 sl10 slb10 pchb isob vdd 0 precharge
Xsa10 sl10 slb10 sae q10 vdd 0 senseamp
Xwd10 dl10 wen bl10 blb10 vdd 0 wdriver
Xl_q10 qload10 q10 vdd 0 sg13g2_inv_1
Cl_q10 q10 0 10f
Xpre11 bl11 blb11 sl11 slb11 pchb isob vdd 0 precharge
Xsa11 sl11 slb11 sae q11 vdd 0 senseamp
Xwd11 dl11 wen bl11 blb11 vdd 0 wdriver
Xl_q11 qload11 q11 vdd 0 sg13g2_inv_1
Cl_q11 q11 0 10f
Xpre12 bl12 blb12 sl12 slb12 pchb isob vdd 0 precharge
Xsa12 sl12 slb12 sae q12 vdd 0 senseamp
Xwd12 dl12 wen bl12 blb12 vdd 0 wdriver
Xl_q12 qload12 q12 vdd 0 sg13g2_inv_1
Cl_q12 q12 0 10f
Xpre13 bl13 blb13 sl13 slb13 pchb isob vdd 0 precharge
Xsa13 sl13 slb13 sae q13 vdd 0 senseamp
Xwd13 dl13 wen bl13 blb13 vdd 0 wdriver
Xl_q13 qload13 q13 vdd 0 sg13g2_inv_1
Cl_q13 q13 0 10f
Xpre14 bl14 blb14 sl14 slb14 pchb isob vdd 0 precharge
Xsa14 sl14 slb14 sae q14 vdd 0 senseamp
Xwd14 dl14 wen bl14 blb14 vdd 0 wdriver
Xl_q14 qload14 q14 vdd 0 sg13g2_inv_1
Cl_q14 q14 0 10f
Xpre15 bl15 blb15 sl15 slb15 pchb isob vdd 0 precharge
Xsa15 sl15 slb15 sae q15 vdd 0 senseamp
Xwd15 dl15 wen bl15 blb15 vdd 0 wdriver
Xl_q15 qload15 q15 vdd 0 sg13g2_inv_1
Cl_q15 q15 0 10f

* output latches cleared; the operating point leaves some at mid-supply otherwise
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
.ic v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

.save v(wen) v(pchb) v(wla0) v(bl15) v(blb15) v(xarr.xr0c15.q) v(xarr.xr0c14.q)
.tran 1p 5n 0 10p

.control
run
let half = vdd_cs / 2
let tenth = vdd_cs / 10
meas tran t_wen when v(wen)=$&half rise=1
meas tran t_low when v(bl15)=$&tenth fall=1
meas tran t_pchb when v(pchb)=$&half fall=last
meas tran q_written find v(xarr.xr0c15.q) at=2.9n
meas tran q_neighbour find v(xarr.xr0c14.q) at=2.9n
meas tran wl_at_pchb find v(wla0) at=$&t_pchb
let write_pull = (t_low - t_wen) * 1e12
let t_eq = t_pchb + 1e-9
meas tran bl_eq find v(bl15) at=$&t_eq
meas tran blb_eq find v(blb15) at=$&t_eq
let residual = abs(bl_eq - blb_eq) * 1e3
let restored = vdd_cs - 0.02

* A pull that leaves the cell unwritten gives no figure, and neither does an
* equaliser that meets a wordline still on or leaves the bitlines low.
if (q_written lt tenth) & (q_neighbour gt vdd_cs - tenth)
  echo "write_pull_ps = $&write_pull"
else
  echo "column write: the word was not written (Q15 $&q_written V, Q14 $&q_neighbour V), no figure"
end
if (wl_at_pchb lt tenth) & (bl_eq gt restored) & (blb_eq gt restored)
  echo "eq_residual_mv = $&residual"
else
  echo "column write: wordline at $&wl_at_pchb V when PCHB fell, or bitlines not restored ($&bl_eq, $&blb_eq V), no figure"
end
quit
.endc
.end

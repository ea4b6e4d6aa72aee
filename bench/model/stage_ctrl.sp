* Control with the loads of its sense-timing outputs: the first stage of the model's access fit

* One run covers the three supplies of the fit, stepped in idle time, with a late-tap
* (normal) and an early-tap (high-speed) read at each. The first ramp from zero is cut into
* 50 ps pieces, because the one-shot has a DC solution that Newton does not find unaided
* and a plain 1 ns ramp stops with 'timestep too small'.
.param v1=1.08 v2=1.2 v3=1.32
VDD vdd 0 pwl(0.00n {0.00*v1} 0.05n {0.05*v1} 0.10n {0.10*v1} 0.15n {0.15*v1} 0.20n {0.20*v1} 0.25n {0.25*v1} 0.30n {0.30*v1} 0.35n {0.35*v1} 0.40n {0.40*v1} 0.45n {0.45*v1} 0.50n {0.50*v1} 0.55n {0.55*v1} 0.60n {0.60*v1} 0.65n {0.65*v1} 0.70n {0.70*v1} 0.75n {0.75*v1} 0.80n {0.80*v1} 0.85n {0.85*v1} 0.90n {0.90*v1} 0.95n {0.95*v1} 1.00n {1.00*v1}
+ 38n {v1} 40n {v2} 78n {v2} 80n {v3})

* reads at 10 (late), 30 (early), 50 (early), 70 (late), 90 (late) and 110 ns (early)
.param vdd_at_10={v1} vdd_at_30={v1} vdd_at_50={v2} vdd_at_70={v2} vdd_at_90={v3} vdd_at_110={v3}
Vs_clk clk_src 0 pwl(0 0
+ 10n 0 10.1n {vdd_at_10} 15n {vdd_at_10} 15.1n 0
+ 30n 0 30.1n {vdd_at_30} 35n {vdd_at_30} 35.1n 0
+ 50n 0 50.1n {vdd_at_50} 55n {vdd_at_50} 55.1n 0
+ 70n 0 70.1n {vdd_at_70} 75n {vdd_at_70} 75.1n 0
+ 90n 0 90.1n {vdd_at_90} 95n {vdd_at_90} 95.1n 0
+ 110n 0 110.1n {vdd_at_110} 115n {vdd_at_110} 115.1n 0
+ )
* CTRL and HSM high for the early tap, changed with an idle cycle either side
Vs_mode mode_src 0 pwl(0 0 20n 0 20.1n {v1} 38n {v1} 40n {v2} 60n {v2} 60.1n 0
+ 100n 0 100.1n {v3})
Vs_low low_src 0 0

* input pins through kit buffers
Xb_clk clk clk_src vdd 0 sg13g2_buf_2
Xb_a0 a0 low_src vdd 0 sg13g2_buf_2
Xb_a1 a1 low_src vdd 0 sg13g2_buf_2
Xb_a2 a2 low_src vdd 0 sg13g2_buf_2
Xb_a3 a3 low_src vdd 0 sg13g2_buf_2
Xb_we we low_src vdd 0 sg13g2_buf_2
Xb_d d low_src vdd 0 sg13g2_buf_2
Xb_ctrl ctrl mode_src vdd 0 sg13g2_buf_2
Xb_hsm hsm mode_src vdd 0 sg13g2_buf_2

Xctrl clk a0 a1 a2 a3 d d d d d d d d d d d d d d d d we ctrl hsm
+ x0 x1 x2 x3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ wr wlen pchb isob sae wen vdd 0 ctrl

* Loads as in the macro on the lines whose edges the column stage replays: sixteen
* precharge and sense amplifiers on PCHB, ISOB and SAE, and the row decoder, whose EN0
* (pair 0's enable) the column stage takes for its wordline drivers. The
* data and write-enable outputs get their wire loads alone, since no edge of a read depends
* on them.
Xpre0 bl0 blb0 sl0 slb0 pchb isob vdd 0 precharge
Xsa0 sl0 slb0 sae q0 vdd 0 senseamp
Xpre1 bl1 blb1 sl1 slb1 pchb isob vdd 0 precharge
Xsa1 sl1 slb1 sae q1 vdd 0 senseamp
Xpre2 bl2 blb2 sl2 slb2 pchb isob vdd 0 precharge
Xsa2 sl2 slb2 sae q2 vdd 0 senseamp
Xpre3 bl3 blb3 sl3 slb3 pchb isob vdd 0 precharge
Xsa3 sl3 slb3 sae q3 vdd 0 senseamp
Xpre4 bl4 blb4 sl4 slb4 pchb isob vdd 0 precharge
Xsa4 sl4 slb4 sae q4 vdd 0 senseamp
Xpre5 bl5 blb5 sl5 slb5 pchb isob vdd 0 precharge
Xsa5 sl5 slb5 sae q5 vdd 0 senseamp
Xpre6 bl6 blb6 sl6 slb6 pchb isob vdd 0 precharge
Xsa6 sl6 slb6 sae q6 vdd 0 senseamp
Xpre7 bl7 blb7 sl7 slb7 pchb isob vdd 0 precharge
Xsa7 sl7 slb7 sae q7 vdd 0 senseamp
Xpre8 bl8 blb8 sl8 slb8 pchb isob vdd 0 precharge
Xsa8 sl8 slb8 sae q8 vdd 0 senseamp
Xpre9 bl9 blb9 sl9 slb9 pchb isob vdd 0 precharge
Xsa9 sl9 slb9 sae q9 vdd 0 senseamp
Xpre10 bl10 blb10 sl10 slb10 pchb isob vdd 0 precharge
Xsa10 sl10 slb10 sae q10 vdd 0 senseamp
Xpre11 bl11 blb11 sl11 slb11 pchb isob vdd 0 precharge
Xsa11 sl11 slb11 sae q11 vdd 0 senseamp
Xpre12 bl12 blb12 sl12 slb12 pchb isob vdd 0 precharge
Xsa12 sl12 slb12 sae q12 vdd 0 senseamp
Xpre13 bl13 blb13 sl13 slb13 pchb isob vdd 0 precharge
Xsa13 sl13 slb13 sae q13 vdd 0 senseamp
Xpre14 bl14 blb14 sl14 slb14 pchb isob vdd 0 precharge
Xsa14 sl14 slb14 sae q14 vdd 0 senseamp
Xpre15 bl15 blb15 sl15 slb15 pchb isob vdd 0 precharge
Xsa15 sl15 slb15 sae q15 vdd 0 senseamp
Xrowdec x0 x1 x2 x3 wlen wr ctrl hsm
+ wla0 wla1 wla2 wla3 wla4 wla5 wla6 wla7
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7
+ ctrlb0 ctrlb1 ctrlb2 ctrlb3 ctrlb4 ctrlb5 ctrlb6 ctrlb7 vdd 0 rowdec

* the macro's estimated wire loads on the control lines
Cw_pchb pchb 0 8.3f
Cw_isob isob 0 8.3f
Cw_sae sae 0 8.3f
Cw_wen wen 0 8.3f
Cw_dl0 dl0 0 4f
Cw_dl1 dl1 0 4f
Cw_dl2 dl2 0 4f
Cw_dl3 dl3 0 4f
Cw_dl4 dl4 0 4f
Cw_dl5 dl5 0 4f
Cw_dl6 dl6 0 4f
Cw_dl7 dl7 0 4f
Cw_dl8 dl8 0 4f
Cw_dl9 dl9 0 4f
Cw_dl10 dl10 0 4f
Cw_dl11 dl11 0 4f
Cw_dl12 dl12 0 4f
Cw_dl13 dl13 0 4f
Cw_dl14 dl14 0 4f
Cw_dl15 dl15 0 4f
Cw_x0 x0 0 6f
Cw_x1 x1 0 6f
Cw_x2 x2 0 6f
Cw_x3 x3 0 6f
Cw_wlen wlen 0 6f
Cw_wr wr 0 6f

.save v(vdd) v(clk) v(pchb) v(isob) v(sae) v(xrowdec.en0)
.tran 10p 117n 0 1n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stage_ctrl.txt v(vdd) v(clk) v(pchb) v(isob) v(sae) v(xrowdec.en0)
quit
.endc

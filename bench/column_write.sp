* Dattwin column write and equalise on the drawn array's bitline, column 15
.include bench/stim/array_checkerboard.ic
.csparam vdd_cs={vdd}

VDD vdd 0 {vdd}

* precharge off, write 0 into row 0 against its stored 1, precharge and equalise
Vs_pchb pchb_src 0 pwl(0 0 0.9n 0 1.0n {vdd} 3.4n {vdd} 3.5n 0)
Vs_wen wen_src 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.9n {vdd} 3.0n 0)
Vs_wla0 wla0_src 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.9n {vdd} 3.0n 0)
Vs_low low_src 0 0
Vs_high high_src 0 {vdd}

* wordline pull-up as in the array_bitline bench; idle lines held as rowdec holds them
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

* column 15's controls; DL low writes 0 onto BL
Xb_pchb pchb pchb_src vdd 0 sg13g2_buf_2
Xb_isob isob high_src vdd 0 sg13g2_buf_2
Xb_wen wen wen_src vdd 0 sg13g2_buf_2
Xb_dl dl low_src vdd 0 sg13g2_buf_2

Xarr
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wla0 wla1 wla2 wla3 wla4 wla5 wla6 wla7
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7
+ ctrlb0 ctrlb1 ctrlb2 ctrlb3 ctrlb4 ctrlb5 ctrlb6 ctrlb7 vdd 0 array7t

* the other columns' bitlines held at the precharge level
Vbl0 bl0 vdd 0
Vblb0 blb0 vdd 0
Vbl1 bl1 vdd 0
Vblb1 blb1 vdd 0
Vbl2 bl2 vdd 0
Vblb2 blb2 vdd 0
Vbl3 bl3 vdd 0
Vblb3 blb3 vdd 0
Vbl4 bl4 vdd 0
Vblb4 blb4 vdd 0
Vbl5 bl5 vdd 0
Vblb5 blb5 vdd 0
Vbl6 bl6 vdd 0
Vblb6 blb6 vdd 0
Vbl7 bl7 vdd 0
Vblb7 blb7 vdd 0
Vbl8 bl8 vdd 0
Vblb8 blb8 vdd 0
Vbl9 bl9 vdd 0
Vblb9 blb9 vdd 0
Vbl10 bl10 vdd 0
Vblb10 blb10 vdd 0
Vbl11 bl11 vdd 0
Vblb11 blb11 vdd 0
Vbl12 bl12 vdd 0
Vblb12 blb12 vdd 0
Vbl13 bl13 vdd 0
Vblb13 blb13 vdd 0
Vbl14 bl14 vdd 0
Vblb14 blb14 vdd 0

* column 15, its sense nodes isolated (the sense amplifier's inputs)
Xpre bl15 blb15 sl slb pchb isob vdd 0 precharge
Xwd dl wen bl15 blb15 vdd 0 wdriver
Cl_sl sl 0 10f
Cl_slb slb 0 10f

.save v(wen) v(pchb) v(bl15) v(blb15) v(xarr.xr0c15.q)
.tran 1p 4.6n 0 10p

.control
run
let half = vdd_cs / 2
let tenth = vdd_cs / 10
meas tran t_wen when v(wen)=$&half rise=1
meas tran t_low when v(bl15)=$&tenth fall=1
meas tran t_pchb when v(pchb)=$&half fall=last
meas tran q_written find v(xarr.xr0c15.q) at=2.9n
let write_pull = (t_low - t_wen) * 1e12
let t_eq = t_pchb + 1e-9
meas tran bl_eq find v(bl15) at=$&t_eq
meas tran blb_eq find v(blb15) at=$&t_eq
let residual = abs(bl_eq - blb_eq) * 1e3
* a pull that leaves the cell unwritten gives no figure
let limit = 0.1 * vdd_cs
if q_written lt limit
  echo "write_pull_ps = $&write_pull"
else
  echo "column write: the cell kept its 1 ($&q_written V on Q), no figure"
end
echo "eq_residual_mv = $&residual"
quit
.endc
.end

* Whole-macro harness: supply, input buffers, the macro and its output loads

* supply ramps from zero, so the operating point is trivial and every latch settles
* The ramp is cut into 50 ps pieces because ngspice limits its step at each PWL
* corner. The decks give TMAX 1 ns so that the idle part of a cycle costs few
* points, and a plain 1 ns ramp then stops with 'timestep too small'.
VDD vdd 0 pwl(0.00n {0.00*vdd} 0.05n {0.05*vdd} 0.10n {0.10*vdd} 0.15n {0.15*vdd} 0.20n {0.20*vdd} 0.25n {0.25*vdd} 0.30n {0.30*vdd} 0.35n {0.35*vdd} 0.40n {0.40*vdd} 0.45n {0.45*vdd} 0.50n {0.50*vdd} 0.55n {0.55*vdd} 0.60n {0.60*vdd} 0.65n {0.65*vdd} 0.70n {0.70*vdd} 0.75n {0.75*vdd} 0.80n {0.80*vdd} 0.85n {0.85*vdd} 0.90n {0.90*vdd} 0.95n {0.95*vdd} 1.00n {1.00*vdd})
Vdut vdd_dut vdd 0

* input pins through kit buffers
Xb_clk clk clk_src vdd 0 sg13g2_buf_2
Xb_a0 a0 a0_src vdd 0 sg13g2_buf_2
Xb_a1 a1 a1_src vdd 0 sg13g2_buf_2
Xb_a2 a2 a2_src vdd 0 sg13g2_buf_2
Xb_a3 a3 a3_src vdd 0 sg13g2_buf_2
Xb_d0 d0 d0_src vdd 0 sg13g2_buf_2
Xb_d1 d1 d1_src vdd 0 sg13g2_buf_2
Xb_d2 d2 d2_src vdd 0 sg13g2_buf_2
Xb_d3 d3 d3_src vdd 0 sg13g2_buf_2
Xb_d4 d4 d4_src vdd 0 sg13g2_buf_2
Xb_d5 d5 d5_src vdd 0 sg13g2_buf_2
Xb_d6 d6 d6_src vdd 0 sg13g2_buf_2
Xb_d7 d7 d7_src vdd 0 sg13g2_buf_2
Xb_d8 d8 d8_src vdd 0 sg13g2_buf_2
Xb_d9 d9 d9_src vdd 0 sg13g2_buf_2
Xb_d10 d10 d10_src vdd 0 sg13g2_buf_2
Xb_d11 d11 d11_src vdd 0 sg13g2_buf_2
Xb_d12 d12 d12_src vdd 0 sg13g2_buf_2
Xb_d13 d13 d13_src vdd 0 sg13g2_buf_2
Xb_d14 d14 d14_src vdd 0 sg13g2_buf_2
Xb_d15 d15 d15_src vdd 0 sg13g2_buf_2
Xb_we we we_src vdd 0 sg13g2_buf_2
Xb_ctrl ctrl ctrl_src vdd 0 sg13g2_buf_2
Xb_hsm hsm hsm_src vdd 0 sg13g2_buf_2

Xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we ctrl hsm
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd_dut 0 dattwin

* each Q drives a kit inverter and 10 fF
Xl_q0 qload0 q0 vdd 0 sg13g2_inv_1
Cl_q0 q0 0 10f
Xl_q1 qload1 q1 vdd 0 sg13g2_inv_1
Cl_q1 q1 0 10f
Xl_q2 qload2 q2 vdd 0 sg13g2_inv_1
Cl_q2 q2 0 10f
Xl_q3 qload3 q3 vdd 0 sg13g2_inv_1
Cl_q3 q3 0 10f
Xl_q4 qload4 q4 vdd 0 sg13g2_inv_1
Cl_q4 q4 0 10f
Xl_q5 qload5 q5 vdd 0 sg13g2_inv_1
Cl_q5 q5 0 10f
Xl_q6 qload6 q6 vdd 0 sg13g2_inv_1
Cl_q6 q6 0 10f
Xl_q7 qload7 q7 vdd 0 sg13g2_inv_1
Cl_q7 q7 0 10f
Xl_q8 qload8 q8 vdd 0 sg13g2_inv_1
Cl_q8 q8 0 10f
Xl_q9 qload9 q9 vdd 0 sg13g2_inv_1
Cl_q9 q9 0 10f
Xl_q10 qload10 q10 vdd 0 sg13g2_inv_1
Cl_q10 q10 0 10f
Xl_q11 qload11 q11 vdd 0 sg13g2_inv_1
Cl_q11 q11 0 10f
Xl_q12 qload12 q12 vdd 0 sg13g2_inv_1
Cl_q12 q12 0 10f
Xl_q13 qload13 q13 vdd 0 sg13g2_inv_1
Cl_q13 q13 0 10f
Xl_q14 qload14 q14 vdd 0 sg13g2_inv_1
Cl_q14 q14 0 10f
Xl_q15 qload15 q15 vdd 0 sg13g2_inv_1
Cl_q15 q15 0 10f

.save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.ctrlb0) v(xdut.ctrlb1) v(xdut.ctrlb2) v(xdut.ctrlb3)
+ v(xdut.ctrlb4) v(xdut.ctrlb5) v(xdut.ctrlb6) v(xdut.ctrlb7)
+ i(vdut) i(v.xdut.vp_ctrl) i(v.xdut.vp_rowdec) i(v.xdut.vp_array) i(v.xdut.vp_column)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata macro.txt v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.ctrlb0) v(xdut.ctrlb1) v(xdut.ctrlb2) v(xdut.ctrlb3)
+ v(xdut.ctrlb4) v(xdut.ctrlb5) v(xdut.ctrlb6) v(xdut.ctrlb7)
+ i(vdut) i(v.xdut.vp_ctrl) i(v.xdut.vp_rowdec) i(v.xdut.vp_array) i(v.xdut.vp_column)
quit
.endc

* Dattwin sense nodes' total capacitance, wire, junction and gate, before SAE
.csparam vdd_cs={vdd}

VDD vdd 0 {vdd}

* Both sense nodes sit at VDD, isolated from the bitlines. Each node's source carries a
* 1 V AC signal in its own run while the other node is held, so the capacitance between
* them counts on both sides. The output latch's state moves the gate capacitance of its
* set and reset devices, so each node is measured with Q low and with Q high and the two
* are averaged, as the offset mean averages them.
.param ac_sl=1
.param ac_slb=0
.param q_start=0
Vsl sl 0 dc {vdd} ac {ac_sl}
Vslb slb 0 dc {vdd} ac {ac_slb}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Xb_isob isob high_src vdd 0 sg13g2_buf_2
Xb_pchb pchb high_src vdd 0 sg13g2_buf_2
Xb_sae sae low_src vdd 0 sg13g2_buf_2

Xpre bl blb sl slb pchb isob vdd 0 precharge
Xsa sl slb sae q vdd 0 senseamp
Xl_q qload q vdd 0 sg13g2_inv_1
Cl_q q 0 10f

* The operating point does not keep the latch's state from a nodeset, so 1 kohm from a
* source on Q picks it (10 kohm cannot flip it at ff). The latch's own on-devices hold Q
* near AC ground at 10 MHz anyway, so the sense nodes see next to no difference.
Rhold q q_hold 1k
Vhold q_hold 0 {q_start}

.control
let omega = 2 * pi * 1e7
set sl_sum = 0
set slb_sum = 0
foreach q_level 0 1
  let q_volts = $q_level * vdd_cs
  alterparam q_start = $&q_volts
  alterparam ac_sl = 1
  alterparam ac_slb = 0
  reset
  op
  let q_op = v(q) / vdd_cs
  echo "q_op_$q_level = $&q_op"
  ac lin 1 10meg 10meg
  let part = -imag(i(vsl)) / omega * 1e15 + $sl_sum
  set sl_sum = "$&part"
  alterparam ac_sl = 0
  alterparam ac_slb = 1
  reset
  ac lin 1 10meg 10meg
  let part = -imag(i(vslb)) / omega * 1e15 + $slb_sum
  set slb_sum = "$&part"
end
let c_sl_ff = $sl_sum / 2
let c_slb_ff = $slb_sum / 2
let mismatch = abs(c_sl_ff - c_slb_ff) / ((c_sl_ff + c_slb_ff) / 2) * 100
echo "sl_ff = $&c_sl_ff"
echo "slb_ff = $&c_slb_ff"
echo "mismatch_pct = $&mismatch"
quit
.endc
.end

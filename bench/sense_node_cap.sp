* Dattwin sense nodes' total capacitance, wire, junction and gate, before SAE
.csparam vdd_cs={vdd}

VDD vdd 0 {vdd}

* Both sense nodes sit at VDD, isolated from the bitlines. Each node's source carries a
* 1 V AC signal in its own run while the other node is held, so the capacitance between
* them counts on both sides. The output latch's state moves the gate capacitance of its
* NAND inputs, so each node is measured with Q low and with Q high and the two are
* averaged, as the offset mean averages them.
.param ac_sl=1
.param ac_slb=0
.param rst_start={vdd}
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

* Q is driven and does not feed the latch, so a hold on Q cannot pick the state. The
* latch's own node rst (Q's complement) is held instead, through 100 kohm from a source,
* weak against the latch's on-devices, which hold rst near AC ground anyway. The hold
* alone let the operating point settle at the latch's balance point (rst 0.45 V, set
* 0.51 V at tt), so a nodeset on rst and set starts it in the state. Each run checks its
* state at its operating point, and a state that is not reached leaves no figure.
Rhold xsa.rst rst_hold 100k
Vhold rst_hold 0 {rst_start}
.nodeset v(xsa.rst)={rst_start} v(xsa.set)={vdd - rst_start}

.control
let omega = 2 * pi * 1e7
let c_node = vector(4)
set state_missed = 0
foreach q_level 0 1
  let rst_volts = (1 - $q_level) * vdd_cs
  alterparam rst_start = $&rst_volts

  * run 0 drives SL, run 1 drives SLB
  foreach which 0 1
    let ac_volts = 1 - $which
    alterparam ac_sl = $&ac_volts
    let ac_volts = $which
    alterparam ac_slb = $&ac_volts
    reset

    * the state at this run's operating point: Q, rst and set at their rails
    op
    let q_op = v(q) / vdd_cs
    let rst_op = v(xsa.rst) / vdd_cs
    let set_op = v(xsa.set) / vdd_cs
    echo "q_$q_level run $which: q = $&q_op, rst = $&rst_op, set = $&set_op"
    let missed = (abs(q_op - $q_level) gt 0.05) | (abs(rst_op - 1 + $q_level) gt 0.05) | (abs(set_op - $q_level) gt 0.05)
    if missed
      set state_missed = 1
    end

    ac lin 1 10meg 10meg
    if $which = 0
      let c_part = -imag(i(vsl)) / omega * 1e15
    else
      let c_part = -imag(i(vslb)) / omega * 1e15
    end
    let c_node[2 * $q_level + $which] = c_part
  end
end
if $state_missed = 1
  echo "sense_node_cap: the output latch missed a state, no figure"
  quit
end

* each state's own figures, then the mean of the two states
let q0_pct = abs(c_node[0] - c_node[1]) / ((c_node[0] + c_node[1]) / 2) * 100
let q1_pct = abs(c_node[2] - c_node[3]) / ((c_node[2] + c_node[3]) / 2) * 100
let c_sl_ff = (c_node[0] + c_node[2]) / 2
let c_slb_ff = (c_node[1] + c_node[3]) / 2
let mismatch = abs(c_sl_ff - c_slb_ff) / ((c_sl_ff + c_slb_ff) / 2) * 100
let sl_q0 = c_node[0]
let slb_q0 = c_node[1]
let sl_q1 = c_node[2]
let slb_q1 = c_node[3]
echo "sl_ff_q0 = $&sl_q0"
echo "slb_ff_q0 = $&slb_q0"
echo "sl_ff_q1 = $&sl_q1"
echo "slb_ff_q1 = $&slb_q1"
echo "mismatch_q0_pct = $&q0_pct"
echo "mismatch_q1_pct = $&q1_pct"
echo "sl_ff = $&c_sl_ff"
echo "slb_ff = $&c_slb_ff"
echo "mismatch_pct = $&mismatch"
quit
.endc
.end

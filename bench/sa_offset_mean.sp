* Dattwin sense amplifier offset with no mismatch, the mean over both previous-Q states
.param vin_mv=0
.param dbl={vin_mv < 0 ? -vin_mv*1e-3 : 0}
.param dblb={vin_mv > 0 ? vin_mv*1e-3 : 0}
.csparam vdd_cs={vdd}

VDD vdd 0 {vdd}

* control lines from PWL sources through kit buffers, as in the offset bench
Vpchb pchb_src 0 pwl(0 0 1.0n 0 1.05n {vdd} 5.1n {vdd} 5.15n 0)
Visob isob_src 0 pwl(0 0 2.5n 0 2.55n {vdd} 5.1n {vdd} 5.15n 0)
Vsae sae_src 0 pwl(0 0 2.5n 0 2.55n {vdd} 5.0n {vdd} 5.05n 0)
Xb_pchb pchb pchb_src vdd 0 sg13g2_buf_2
Xb_isob isob isob_src vdd 0 sg13g2_buf_2
Xb_sae sae sae_src vdd 0 sg13g2_buf_2

* the other 15 columns (2.8, 2.2 and 3.8 fF each) and 42 um of wire, halved for two
Cl_pchb pchb 0 25f
Cl_isob isob 0 21f
Cl_sae sae 0 33f

* Two columns see the same split. Column 0's output latch starts at Q = 0 and
* column 1's at Q = 1, because the previous result moves the offset by a few mV.
* The bitline's cells are left out (their capacitance is the array's bitline,
* about 20 fF with the pass-gate junctions), so that the bench holds drawn cells only.
Xpre0 bl0 blb0 sl0 slb0 pchb isob vdd 0 precharge
Xsa0 sl0 slb0 sae q0 vdd 0 senseamp
Xpre1 bl1 blb1 sl1 slb1 pchb isob vdd 0 precharge
Xsa1 sl1 slb1 sae q1 vdd 0 senseamp
Cbl0 bl0 0 20f
Cblb0 blb0 0 20f
Cbl1 bl1 0 20f
Cblb1 blb1 0 20f

* next stage on Q
Xl_q0 qload0 q0 vdd 0 sg13g2_inv_1
Cl_q0 q0 0 10f
Xl_q1 qload1 q1 vdd 0 sg13g2_inv_1
Cl_q1 q1 0 10f

* the split: after precharge, one bitline is pulled down by vin through 2 kohm
Vs_bl bl_src 0 pwl(0 {vdd} 1.2n {vdd} 1.4n {vdd - dbl} 5.1n {vdd - dbl} 5.2n {vdd})
Vs_blb blb_src 0 pwl(0 {vdd} 1.2n {vdd} 1.4n {vdd - dblb} 5.1n {vdd - dblb} 5.2n {vdd})
Rs_bl0 bl_src bl0 2k
Rs_blb0 blb_src blb0 2k
Rs_bl1 bl_src bl1 2k
Rs_blb1 blb_src blb1 2k

.ic v(q0)=0 v(xsa0.rst)={vdd} v(xsa0.set)=0
.ic v(q1)={vdd} v(xsa1.rst)=0 v(xsa1.set)={vdd}
.save v(q0) v(q1)

.control
let which = 0
let found = vector(2)
let ran = 1
let bracket = 1
let decided = 1

* One binary search per column, to 0.2 mV. A trial reads at
* vin_mv, takes Q at 4.95 ns, before SAE falls, and checks at 6 ns that Q still holds
* after ISOB and PCHB have restored the sense nodes.
while (which < 2) & (ran = 1) & (bracket = 1) & (decided = 1)
  let lo = -40
  let hi = 40
  let lo_tried = 0
  let hi_tried = 0
  let trials = 0
  while ((hi - lo > 0.2) | (hi_tried = 0) | (lo_tried = 0)) & (decided = 1) & (ran = 1) & (bracket = 1)
    if hi_tried = 0
      let mid = hi
    else
      if lo_tried = 0
        let mid = lo
      else
        let mid = (lo + hi) / 2
      end
    end
    alterparam vin_mv = $&mid
    reset
    tran 5p 6n 0 50p
    if time[length(time) - 1] < 5.99e-9
      let ran = 0
    end
    linearize v(q0) v(q1)
    if which = 0
      let level = v(q0)[990] / vdd_cs
      let held = v(q0)[1200] / vdd_cs
    else
      let level = v(q1)[990] / vdd_cs
      let held = v(q1)[1200] / vdd_cs
    end
    let high = (level gt 0.9) & (held gt 0.9)
    let low = (level lt 0.1) & (held lt 0.1)
    if (hi_tried = 0) & (high = 0)
      let bracket = 0
    end
    if (hi_tried = 1) & (lo_tried = 0) & (low = 0)
      let bracket = 0
    end
    if (hi_tried = 1) & (lo_tried = 1)
      if high = 1
        let hi = mid
      else
        if low = 1
          let lo = mid
        else
          let decided = 0
        end
      end
    end
    if hi_tried = 0
      let hi_tried = 1
    else
      let lo_tried = 1
    end
    destroy all
  end
  let found[which] = (lo + hi) / 2
  if decided = 0
    let found[which] = mid
  end
  let which = which + 1
end

* a trial that stopped short, or a flip outside +-40 mV, leaves no figure
if ran = 0
  echo "offset search: a trial stopped before 6 ns, no figure"
  quit
end
if bracket = 0
  echo "offset search: no flip between -40 and +40 mV, no figure"
  quit
end

let offset_q0 = found[0]
let offset_q1 = found[1]
let offset_mean = (offset_q0 + offset_q1) / 2
echo "offset_q0_mv = $&offset_q0"
echo "offset_q1_mv = $&offset_q1"
echo "offset_mean_mv = $&offset_mean"
quit
.endc
.end

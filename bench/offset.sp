* Dattwin sense amplifier input offset, binary search in one run
.param vin_mv=0
.param dbl={vin_mv < 0 ? -vin_mv*1e-3 : 0}
.param dblb={vin_mv > 0 ? vin_mv*1e-3 : 0}
.csparam vdd_cs={vdd}

VDD vdd 0 {vdd}

* control lines from PWL sources through kit buffers
Vpchb pchb_src 0 pwl(0 0 0.6n 0 0.65n {vdd} 3.6n {vdd} 3.65n 0)
Visob isob_src 0 pwl(0 0 1.8n 0 1.85n {vdd} 3.6n {vdd} 3.65n 0)
Vsae sae_src 0 pwl(0 0 1.8n 0 1.85n {vdd} 3.5n {vdd} 3.55n 0)
Vlow low_src 0 0
Xb_pchb pchb pchb_src vdd 0 sg13g2_buf_2
Xb_isob isob isob_src vdd 0 sg13g2_buf_2
Xb_sae sae sae_src vdd 0 sg13g2_buf_2
Xb_wen wen low_src vdd 0 sg13g2_buf_2
Xb_dl dl low_src vdd 0 sg13g2_buf_2

* the other 15 columns (2.8, 2.2 and 3.8 fF each) and 42 um of wire
Cl_pchb pchb 0 50f
Cl_isob isob 0 42f
Cl_sae sae 0 65f

* one column: 16 cells with their wordlines low, ties off
Xpre bl blb sl slb pchb isob vdd 0 precharge
Xsa sl slb sae q vdd 0 senseamp
Xwd dl wen bl blb vdd 0 wdriver
Cw_bl bl 0 10.24f
Cw_blb blb 0 10.24f
Xr0c0 bl blb 0 vdd qb1_0 qb0_0 vdd 0 bitcell7t
Xr1c0 blb bl 0 vdd qb0_0 qb1_0 vdd 0 bitcell7t
Xr2c0 bl blb 0 vdd qb3_0 qb2_0 vdd 0 bitcell7t
Xr3c0 blb bl 0 vdd qb2_0 qb3_0 vdd 0 bitcell7t
Xr4c0 bl blb 0 vdd qb5_0 qb4_0 vdd 0 bitcell7t
Xr5c0 blb bl 0 vdd qb4_0 qb5_0 vdd 0 bitcell7t
Xr6c0 bl blb 0 vdd qb7_0 qb6_0 vdd 0 bitcell7t
Xr7c0 blb bl 0 vdd qb6_0 qb7_0 vdd 0 bitcell7t
Xr8c0 bl blb 0 vdd qb9_0 qb8_0 vdd 0 bitcell7t
Xr9c0 blb bl 0 vdd qb8_0 qb9_0 vdd 0 bitcell7t
Xr10c0 bl blb 0 vdd qb11_0 qb10_0 vdd 0 bitcell7t
Xr11c0 blb bl 0 vdd qb10_0 qb11_0 vdd 0 bitcell7t
Xr12c0 bl blb 0 vdd qb13_0 qb12_0 vdd 0 bitcell7t
Xr13c0 blb bl 0 vdd qb12_0 qb13_0 vdd 0 bitcell7t
Xr14c0 bl blb 0 vdd qb15_0 qb14_0 vdd 0 bitcell7t
Xr15c0 blb bl 0 vdd qb14_0 qb15_0 vdd 0 bitcell7t

* next stage on Q
Xl_q qload q vdd 0 sg13g2_inv_1
Cl_q q 0 10f

* the split: after precharge, one bitline is pulled down by vin through 2 kohm
Vs_bl bl_src 0 pwl(0 {vdd} 0.8n {vdd} 1.0n {vdd - dbl} 3.6n {vdd - dbl} 3.7n {vdd})
Vs_blb blb_src 0 pwl(0 {vdd} 0.8n {vdd} 1.0n {vdd - dblb} 3.6n {vdd - dblb} 3.7n {vdd})
Rs_bl bl_src bl 2k
Rs_blb blb_src blb 2k

* Every trial starts from Q = 0, because the previous result moves the offset
* by a few mV.
.ic v(q)=0 v(xsa.rst)={vdd} v(xsa.set)=0

* cell states, from tools/array_state.py --cells 0-15:0 --pattern checkerboard
* (pairs alternate their bit, so both bitlines see the same cell leakage)
.ic v(xr0c0.q)=0
.ic v(qb0_0)={vdd}
.ic v(xr1c0.q)={vdd}
.ic v(qb1_0)=0
.ic v(xr2c0.q)={vdd}
.ic v(qb2_0)=0
.ic v(xr3c0.q)=0
.ic v(qb3_0)={vdd}
.ic v(xr4c0.q)=0
.ic v(qb4_0)={vdd}
.ic v(xr5c0.q)={vdd}
.ic v(qb5_0)=0
.ic v(xr6c0.q)={vdd}
.ic v(qb6_0)=0
.ic v(xr7c0.q)=0
.ic v(qb7_0)={vdd}
.ic v(xr8c0.q)=0
.ic v(qb8_0)={vdd}
.ic v(xr9c0.q)={vdd}
.ic v(qb9_0)=0
.ic v(xr10c0.q)={vdd}
.ic v(qb10_0)=0
.ic v(xr11c0.q)=0
.ic v(qb11_0)={vdd}
.ic v(xr12c0.q)=0
.ic v(qb12_0)={vdd}
.ic v(xr13c0.q)={vdd}
.ic v(qb13_0)=0
.ic v(xr14c0.q)={vdd}
.ic v(qb14_0)=0
.ic v(xr15c0.q)=0
.ic v(qb15_0)={vdd}
.save v(q)

.control
let lo = -32
let hi = 32
let mid = 0
let level = 0
let held = 0
let decided = 1
let bracket = 1
let lo_tried = 0
let hi_tried = 0
let ran = 1

* A trial reads at vin_mv, takes Q at 3.45 ns, before SAE falls, and checks
* at 4.5 ns that Q still holds after ISOB and PCHB have restored the sense nodes
* (linearize puts the samples on the 5 ps grid). The binary search runs to
* 0.5 mV, and a trial still undecided when SAE falls sits on the flip.
while (hi - lo > 0.5) & (decided = 1) & (ran = 1)
  let mid = (lo + hi) / 2
  alterparam vin_mv = $&mid
  reset
  tran 5p 4.5n 0 50p
  if time[length(time) - 1] < 4.49e-9
    let ran = 0
  end
  linearize v(q)
  let level = v(q)[690] / vdd_cs
  let held = v(q)[900] / vdd_cs
  if (level > 0.9) & (held > 0.9)
    let hi = mid
    let hi_tried = 1
  else
    if (level < 0.1) & (held < 0.1)
      let lo = mid
      let lo_tried = 1
    else
      let decided = 0
    end
  end
  destroy all
end

* An end of the +-32 mV range that no trial reached is read now, so a flip
* outside the range gives no figure.
if (decided = 1) & (ran = 1) & (hi_tried = 0)
  alterparam vin_mv = $&hi
  reset
  tran 5p 4.5n 0 50p
  if time[length(time) - 1] < 4.49e-9
    let ran = 0
  end
  linearize v(q)
  let level = v(q)[690] / vdd_cs
  let held = v(q)[900] / vdd_cs
  if (level < 0.9) | (held < 0.9)
    let bracket = 0
  end
  destroy all
end
if (decided = 1) & (ran = 1) & (lo_tried = 0)
  alterparam vin_mv = $&lo
  reset
  tran 5p 4.5n 0 50p
  if time[length(time) - 1] < 4.49e-9
    let ran = 0
  end
  linearize v(q)
  let level = v(q)[690] / vdd_cs
  let held = v(q)[900] / vdd_cs
  if (level > 0.1) | (held > 0.1)
    let bracket = 0
  end
  destroy all
end

* a trial that stopped short (ngspice gives up and goes on) leaves no figure
if ran = 0
  echo "offset search: a trial stopped before 4.5 ns, no figure"
  quit
end

if bracket = 0
  echo "offset search: no flip between -32 and +32 mV, no figure"
  quit
end

if decided = 1
  let mid = (lo + hi) / 2
end
echo "offset_mv = $&mid"
quit
.endc
.end

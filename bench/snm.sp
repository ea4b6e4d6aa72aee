Dattwin dependable-mode read SNM of one pair, loop opened by noise sources

* Row 2k is row 0 here (WLA, idle) and row 2k+1 is row 1 (WLB, accessed).
* Row 1 has its bitlines swapped and each tie joins a Q to the partner's X,
* exactly as array7t connects a pair.
VDD vdd 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VWLA wla 0 0
VWLB wlb 0 {vdd}
VCTRLB ctrlb 0 0
VN noise 0 0

Xr0l x0n q0 bl wla vdd 0 bitcell7t_half
Xr0r q0n x0 blb wla vdd 0 bitcell7t_half
Xr0t q0 x1 ctrlb vdd bitcell7t_tie
Xr1l x1n q1 blb wlb vdd 0 bitcell7t_half
Xr1r q1n x1 bl wlb vdd 0 bitcell7t_half
Xr1t q1 x0 ctrlb vdd bitcell7t_tie

* noise sources, one in series with each inverter input; a positive
* V(noise) pushes the stored bit 1 (q0 high, q1 low) toward flipping
Er0l x0n x0 noise 0 1
Er0r q0n q0 noise 0 -1
Er1l x1n x1 noise 0 -1
Er1r q1n q1 noise 0 1

* signoff supplies spice/bitcell7t.sp only to a deck that instantiates
* bitcell7t itself, so one whole cell sits here, unpowered and apart
Xspare 0 0 0 0 0 spare 0 0 bitcell7t

* Each sweep point gets enough Newton iterations to reach the far branch by
* itself. A gmin-stepping restart could drop the held state, but the accessed
* row's flip is the first fold of every sweep (the idle row holds about twice
* the margin), so a restart can only come after the figure is taken.
.option itl2=500
.save v(q1) v(x1)
.csparam vsupply={vdd}

.control
set failed = 0
let limit = 0.5*vsupply
let low = -vsupply
let high = 0.6*vsupply

* Each sweep starts where the sources leave only one state, so the pair holds
* a known bit, and follows it by continuation until it flips. A sweep that
* does not start in its state or never flips sets failed, and then nothing
* is printed.
* case 0: ties on, WLB alone (dependable read)
* case 1: ties off, WLB alone (a 7T cell, as in normal mode)
* case 2: ties on, both wordlines (high-speed read)
foreach kind 0 1 2
  if $kind = 1
    alter vctrlb dc=$&vsupply
  end
  if $kind = 2
    alter vctrlb dc=0
    alter vwla dc=$&vsupply
  end

  * bit 1: row 1 holds q1 low until the pair flips
  dc vn $&low $&high 1m
  let split = v(q1) - v(x1)
  let last = length(split) - 1
  if split[0] > -limit
    set failed = 1
    echo "snm: case $kind, bit 1 sweep did not start in its state"
  end
  if split[last] < limit
    set failed = 1
    echo "snm: case $kind, bit 1 never flipped"
  end
  meas dc flip when v(q1)=v(x1) cross=1
  set flip_one = "$&flip"

  * bit 0: the same sweep from the other side
  let from = -low
  let to = -high
  dc vn $&from $&to -1m
  let split = v(q1) - v(x1)
  let last = length(split) - 1
  if split[0] < limit
    set failed = 1
    echo "snm: case $kind, bit 0 sweep did not start in its state"
  end
  if split[last] > -limit
    set failed = 1
    echo "snm: case $kind, bit 0 never flipped"
  end
  meas dc flip when v(q1)=v(x1) cross=1
  set flip_zero = "$&flip"

  * each lobe is printed; tools/measure.py takes the smaller as the SNM
  if $failed = 0
    let lobe_one = 1000*$flip_one
    let lobe_zero = -1000*$flip_zero
    if $kind = 0
      set on_one = "$&lobe_one"
      set on_zero = "$&lobe_zero"
    end
    if $kind = 1
      set off_one = "$&lobe_one"
      set off_zero = "$&lobe_zero"
    end
    if $kind = 2
      set hs_one = "$&lobe_one"
      set hs_zero = "$&lobe_zero"
    end
  end
end

if $failed = 0
  echo "snm_bit1_ties_on_mv = $on_one"
  echo "snm_bit0_ties_on_mv = $on_zero"
  echo "snm_bit1_ties_off_mv = $off_one"
  echo "snm_bit0_ties_off_mv = $off_zero"
  echo "snm_bit1_hs_mv = $hs_one"
  echo "snm_bit0_hs_mv = $hs_zero"
end
quit
.endc
.end
